* One hv PMOS
.subckt PMOS_ONLY D G S
X1 D G S S sg13_hv_pmos w=1u l=0.45u ng=1
.ends PMOS_ONLY
