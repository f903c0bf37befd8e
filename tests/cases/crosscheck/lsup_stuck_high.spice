* LSUP_X1 stand-in whose X never leaves VDDH
.subckt LSUP_X1 A X VDD VSS VDDH VSSH
RX X VDDH 1k
.ends
