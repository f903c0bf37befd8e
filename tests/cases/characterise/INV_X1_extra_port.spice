* INV_X1 with a body port that the cell has no pin for
.subckt INV_X1 A Y VDD VSS VNW
X0 Y A VDD VNW sg13_lv_pmos w=0.8u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
.ends INV_X1
