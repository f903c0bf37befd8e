* ISOLO_X1 from cells/ISOLO_X1/ISOLO_X1.cdl, MOS lines as subcircuit calls
.subckt ISOLO_X1 D ISO Y VDD VSS
XMN0 ISO_N ISO VSS VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
XMP0 ISO_N ISO VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
XMN1 Y_N D MID VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
XMN2 MID ISO_N VSS VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
XMP1 Y_N D VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
XMP2 Y_N ISO_N VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
XMN3 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.54u l=0.13u ng=1
XMP3 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
.ends ISOLO_X1
