.SUBCKT BUF_X4 A X VDD VSS
*.PININFO A:I X:O VDD:P VSS:G
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=1.7u l=0.13u ng=2
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=1.58u l=0.13u ng=2
MN1 X A_N VSS VSS sg13_lv_nmos m=1 w=3.4u l=0.13u ng=4
MP1 X A_N VDD VDD sg13_lv_pmos m=1 w=3.16u l=0.13u ng=4
.ENDS
