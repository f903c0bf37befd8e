* The cells of bench lsup_off_margin
* LSUP_X1, extracted by Magic
.subckt LSUP_X1 A X VDD VSS VDDH VSSH
X0 a_n A VDD VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X1 X n1 VDDH VDDH sg13_hv_pmos ad=0.782p pd=5.28u as=0.782p ps=5.28u w=2.3u l=0.45u pre_layout=0 $ output pull-up
X2 VDD A a_n VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X3 VSS a_n n2 VSS sg13_hv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.45u pre_layout=0
X4 a_n A VDD VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X5 VSS a_b n1 VSS sg13_hv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.45u pre_layout=0
X6 VDDH n2 n2b VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X7 VDD A a_n VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X8 drop1 drop1 VDDH VDDH sg13_hv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.45u pre_layout=0
X9 a_b a_n VDD VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X10 a_b a_n VSS VSS sg13_lv_nmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X11 n2b n2 VSSH VSS sg13_hv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X12 n1 VDD drop2 VDDH sg13_hv_pmos ad=0.136p pd=1.48u as=76f ps=0.78u w=0.4u l=0.45u pre_layout=0
X13 a_n A VSS VSS sg13_lv_nmos ad=0.1197p pd=1.01u as=0.2142p ps=1.94u w=0.63u l=0.13u pre_layout=0
X14 VSS A a_n VSS sg13_lv_nmos ad=0.1197p pd=1.01u as=0.1197p ps=1.01u w=0.63u l=0.13u pre_layout=0
X15 a_b a_n VDD VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X16 VDD a_n a_b VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X17 a_n A VSS VSS sg13_lv_nmos ad=0.1197p pd=1.01u as=0.1197p ps=1.01u w=0.63u l=0.13u pre_layout=0
X18 VSSH n2 n2b VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.45u pre_layout=0
X19 VSS a_n a_b VSS sg13_lv_nmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.13u pre_layout=0
X20 VSS A a_n VSS sg13_lv_nmos ad=0.2142p pd=1.94u as=0.1197p ps=1.01u w=0.63u l=0.13u pre_layout=0
X21 drop2 drop2 drop1 VDDH sg13_hv_pmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.45u pre_layout=0
X22 n2 a_n VSS VSS sg13_hv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.45u pre_layout=0
X23 n1 n2 VDDH VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X24 n1 a_b VSS VSS sg13_hv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.45u pre_layout=0
X25 VDD a_n a_b VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X26 n2 n1 VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X27 VDDH n1 n2 VDDH sg13_hv_pmos ad=76f pd=0.78u as=0.136p ps=1.48u w=0.4u l=0.45u pre_layout=0
X28 X n2b VSSH VSS sg13_hv_nmos ad=0.2992p pd=2.44u as=0.2992p ps=2.44u w=0.88u l=0.45u pre_layout=0
X29 n2b n2 VDDH VDDH sg13_hv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X30 a_n A VDD VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X31 VDD A a_n VDD sg13_lv_pmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
Cw0 A VDD 7.23e-16
Cw1 A VSS 6.4842e-16
Cw2 A a_b 3.31e-18
Cw3 A a_n 5.7139e-16
Cw4 VDD VDDH 1.13497e-15
Cw5 VDD VSS 1.15391e-15
Cw6 VDD VSSH 1.2489e-16
Cw7 VDD X 1.1526e-16
Cw8 VDD a_b 5.2786e-16
Cw9 VDD a_n 1.53248e-15
Cw10 VDD drop1 8.854e-17
Cw11 VDD drop2 2.0133e-16
Cw12 VDD n1 8.2511e-16
Cw13 VDD n2 6.0259e-16
Cw14 VDD n2b 1.0158e-16
Cw15 VDDH VSS 7.8695e-16
Cw16 VDDH VSSH 2.23381e-15
Cw17 VDDH X 1.33338e-15
Cw18 VDDH drop1 1.9592e-16
Cw19 VDDH drop2 1.9313e-16
Cw20 VDDH n1 1.72611e-15
Cw21 VDDH n2 1.24258e-15
Cw22 VDDH n2b 1.7432e-16
Cw23 VSS VSSH 7.1672e-16
Cw24 VSS X 2.7903e-16
Cw25 VSS a_b 1.6002e-15
Cw26 VSS a_n 2.35617e-15
Cw27 VSS drop1 7.5e-18
Cw28 VSS drop2 1.006e-17
Cw29 VSS n1 8.2467e-16
Cw30 VSS n2 1.29029e-15
Cw31 VSS n2b 7.8939e-16
Cw32 VSSH X 4.526e-17
Cw33 VSSH n1 3.0217e-16
Cw34 VSSH n2 1.2006e-16
Cw35 VSSH n2b 3.2659e-16
Cw36 X n1 3.941e-17
Cw37 X n2b 1.525e-17
Cw38 a_b a_n 4.4421e-16
Cw39 a_b n1 2.1676e-16
Cw40 a_b n2 3.48e-18
Cw41 a_n n1 1.35e-18
Cw42 a_n n2 2.1409e-16
Cw43 drop1 drop2 1.0536e-16
Cw44 drop1 n1 4.413e-17
Cw45 drop1 n2 1.852e-17
Cw46 drop2 n1 9.541e-17
Cw47 drop2 n2 3.42e-18
Cw48 n1 n2 2.8643e-16
Cw49 n1 n2b 1.6e-18
Cw50 n2 n2b 8.4927e-16
.ends LSUP_X1
