* The cells of bench lsup_off_margin
* LSUP_X1
.subckt LSUP_X1 A X VDD VSS VDDH VSSH
XMN0 A_N A VSS VSS sg13_lv_nmos m=1 w=2.52u l=0.13u ng=2
XMP0 A_N A VDD VDD sg13_lv_pmos m=1 w=3.84u l=0.13u ng=2
XMN0B A_B A_N VSS VSS sg13_lv_nmos m=1 w=1.68u l=0.13u ng=2
XMP0B A_B A_N VDD VDD sg13_lv_pmos m=1 w=2.56u l=0.13u ng=2
XMN1 N1 A_B VSS VSS sg13_hv_nmos m=1 w=6.0u l=0.45u ng=4
XMN2 N2 A_N VSS VSS sg13_hv_nmos m=1 w=6.0u l=0.45u ng=4
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=0.45u ng=1
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
XMN5 N2 N1 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
XMP7 DROP1 DROP1 VDDH VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
XMP6 DROP2 DROP2 DROP1 VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
XMP5 N1 VDD DROP2 VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
XMP4 N2B N2 VDDH VDDH sg13_hv_pmos m=1 w=0.60u l=0.45u ng=2
XMN4 N2B N2 VSSH VSS sg13_hv_nmos m=1 w=1.20u l=0.45u ng=2
XMP3 X N1 VDDH VDDH sg13_hv_pmos m=1 w=2.30u l=0.45u ng=1
XMN3 X N2B VSSH VSS sg13_hv_nmos m=1 w=0.88u l=0.45u ng=1
.ends LSUP_X1
