* LSUP_X1 stand-in whose X never leaves VSSH
.subckt LSUP_X1 A X VDD VSS VDDH VSSH
RX X VSSH 1k
.ends
