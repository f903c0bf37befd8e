.SUBCKT ISOLO_X1 D ISO Y VDD VSS
*.PININFO D:I ISO:I Y:O VDD:P VSS:G
MN0 ISO_N ISO VSS VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
MP0 ISO_N ISO VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN1 Y_N D MID VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
MN2 MID ISO_N VSS VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
MP1 Y_N D VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP2 Y_N ISO_N VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MN3 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
MP3 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
.ENDS
