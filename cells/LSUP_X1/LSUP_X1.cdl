.SUBCKT LSUP_X1 A X VDD VSS VDDH VSSH
*.PININFO A:I X:O VDD:P VSS:G VDDH:P VSSH:G
* lv input inverters
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=1.68u l=0.13u ng=2
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=2.56u l=0.13u ng=2
MN0B A_B A_N VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=2
MP0B A_B A_N VDD VDD sg13_lv_pmos m=1 w=1.28u l=0.13u ng=2
* latch
MN1 N1 A_B VSS VSS sg13_hv_nmos m=1 w=6.0u l=0.45u ng=4
MN2 N2 A_N VSS VSS sg13_hv_nmos m=1 w=6.0u l=0.45u ng=4
MP1 N1 N2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=0.45u ng=1
MP2 N2 N1 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=0.45u ng=1
* output stage
MP4 N2B N2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=0.45u ng=1
MN4 N2B N2 VSSH VSS sg13_hv_nmos m=1 w=0.60u l=0.45u ng=1
MP3 X N1 VDDH VDDH sg13_hv_pmos m=1 w=2.40u l=0.45u ng=8
MN3 X N2B VSSH VSS sg13_hv_nmos m=1 w=0.90u l=0.45u ng=1
.ENDS
