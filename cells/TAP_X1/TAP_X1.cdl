.SUBCKT TAP_X1 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS
