.SUBCKT UNITS_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=800n l=130n ng=1
MN1 Y A VSS VSS sg13_hv_nmos m=1 w=6e-06 l=4.5e-07 ng=4
MP1 Y A VDD VDD sg13_hv_pmos
+ m=2 w=0.30u l=0.45u ng=1
.ENDS
