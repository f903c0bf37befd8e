.SUBCKT SHORTLINE_X1 A Y VDD VSS
MN0 Y A VSS sg13_lv_nmos
.ENDS
