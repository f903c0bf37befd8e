* one input driving an inverting and a buffered output
.subckt DUAL_X1 A Y Z VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.54u l=0.13u
X2 Z Y VDD VDD sg13_lv_pmos w=0.8u l=0.13u
X3 Z Y VSS VSS sg13_lv_nmos w=0.54u l=0.13u
.ends DUAL_X1
