* INV_X1 with its port list carried onto a continuation line
.subckt INV_X1 A Y
+ VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
.ends INV_X1
