.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.6u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.84u l=0.13u ng=2
.ENDS
