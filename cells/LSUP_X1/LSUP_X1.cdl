.SUBCKT LSUP_X1 A X VDD VSS VDDH VSSH
*.PININFO A:I X:O VDD:P VSS:G VDDH:P VSSH:G
* INPUT INVERTERS
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=2.52u l=0.13u ng=2
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=3.84u l=0.13u ng=2
MN0B A_B A_N VSS VSS sg13_lv_nmos m=1 w=1.68u l=0.13u ng=2
MP0B A_B A_N VDD VDD sg13_lv_pmos m=1 w=2.56u l=0.13u ng=2
* LATCH
MN1 N1 A_B VSS VSS sg13_hv_nmos m=1 w=6.0u l=0.45u ng=4
MN2 N2 A_N VSS VSS sg13_hv_nmos m=1 w=6.0u l=0.45u ng=4
MP1 N1 N2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=0.45u ng=1
MP2 N2 N1 VDDH VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
* N1 high clears N2, so MN3 holds X low whenever N1 is high.
* The source stays on VSS. On A_B it would lift A_B with VDD off and turn MN1 on.
MN5 N2 N1 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
* VDD OFF PULL-UP
* With VDD on, the three PMOS share VDDH - VDD near threshold: a few nA at 25 C, up to hundreds of nA
* hot at VDDH 3.6 V. With VDD off, MP5 turns on and lifts N1, and the latch settles with X low.
* MP5's thick gate sits on the VDD rail directly and sees at most 1.32 V.
MP7 DROP1 DROP1 VDDH VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
MP6 DROP2 DROP2 DROP1 VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
MP5 N1 VDD DROP2 VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
* OUTPUT STAGE
MP4 N2B N2 VDDH VDDH sg13_hv_pmos m=1 w=0.60u l=0.45u ng=2
MN4 N2B N2 VSSH VSS sg13_hv_nmos m=1 w=1.20u l=0.45u ng=2
MP3 X N1 VDDH VDDH sg13_hv_pmos m=1 w=2.30u l=0.45u ng=1
MN3 X N2B VSSH VSS sg13_hv_nmos m=1 w=0.88u l=0.45u ng=1
.ENDS
