.SUBCKT INV_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.56u l=0.13u ng=4
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=3.64u l=0.13u ng=4
.ENDS
