* INV_X1, extracted by Magic
.subckt INV_X1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.1836p pd=1.76u as=0.1836p ps=1.76u w=0.54u l=0.13u pre_layout=0
Cw0 A VDD 2.0474e-16
Cw1 A VSS 2.7592e-16
Cw2 A Y 1.9427e-16
Cw3 VDD VSS 1.8473e-16
Cw4 VDD Y 3.5215e-16
Cw5 VSS Y 3.9701e-16
.ends INV_X1
