.SUBCKT LSUP_X1 A X VDD VSS VDDH VSSH
*.PININFO A:I X:O VDD:P VSS:G VDDH:P VSSH:G
* INPUT INVERTER
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=1.5u l=0.13u ng=2
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=2.2u l=0.13u ng=2
* LATCH
* MN1 takes A itself, so the rising edge skips an inverter.
MN1 N1 A VSS VSS sg13_hv_nmos m=1 w=6.0u l=0.45u ng=4
MN2 N2 A_N VSS VSS sg13_hv_nmos m=1 w=6.0u l=0.45u ng=4
MP1 N1 N2 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=0.45u ng=1
MP2 N2 N1 VDDH VDDH sg13_hv_pmos m=1 w=0.40u l=0.45u ng=1
* N1 high clears N2, so the latch starts with X low when VDDH rises first.
MN5 N2 N1 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
* VDD DETECTOR
* With VDD on, MNK holds K low and the starter MPS1, MPS2 and MPS3 leaks only nanoamperes into it.
* With VDD off, MNK is off, the starter lifts K and MNF clears N2. No injected current reaches K.
MPS1 S1 S1 VDDH VDDH sg13_hv_pmos m=1 w=0.30u l=2.0u ng=1
MPS2 S2 S2 S1 VDDH sg13_hv_pmos m=1 w=0.30u l=2.0u ng=1
MPS3 K VDD S2 VDDH sg13_hv_pmos m=1 w=0.30u l=2.0u ng=1
MNK K VDD VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
MNF N2 K VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.45u ng=1
* OUTPUT STAGE
MP4 N2B N2 VDDH VDDH sg13_hv_pmos m=1 w=0.60u l=0.45u ng=1
MN4 N2B N2 VSSH VSS sg13_hv_nmos m=1 w=1.20u l=0.45u ng=1
MP3 X N1 VDDH VDDH sg13_hv_pmos m=1 w=1.20u l=0.45u ng=1
MN3 X N2B VSSH VSS sg13_hv_nmos m=1 w=0.60u l=0.45u ng=1
.ENDS
