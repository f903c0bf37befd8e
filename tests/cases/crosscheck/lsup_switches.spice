* LSUP_X1 stand-in with known charges: 10 fF from VDD after A rises, 20 fF from VDDH after A falls, and
* 1 uA from VDD to VSS while A is high. Each pair of switches breaks before it makes, so no current
* crosses from a supply to its ground. The switches turn over about 20 mV of A, because an abrupt
* switch puts a step into the supply current, which ngspice's Simpson rule in meas integ overshoots.
.subckt LSUP_X1 A X VDD VSS VDDH VSSH
BPULLUP VDDH X I = (V(VDDH) - V(X)) / 10k * (1 + tanh((V(A) - 0.85) / 0.02)) / 2
BPULLDOWN X VSSH I = (V(X) - V(VSSH)) / 10k * (1 + tanh((0.35 - V(A)) / 0.02)) / 2
BCORE VDD core I = (V(VDD) - V(core)) / 10k * (1 + tanh((V(A) - 0.85) / 0.02)) / 2
BCOREOFF core VSS I = (V(core) - V(VSS)) / 10k * (1 + tanh((0.35 - V(A)) / 0.02)) / 2
CCORE core VSS 10f
BHIGH VDDH high I = (V(VDDH) - V(high)) / 10k * (1 + tanh((0.35 - V(A)) / 0.02)) / 2
BHIGHOFF high VSSH I = (V(high) - V(VSSH)) / 10k * (1 + tanh((V(A) - 0.85) / 0.02)) / 2
CHIGH high VSSH 20f
BSTATIC VDD VSS I = V(VDD, VSS) / 1.2meg * (1 + tanh((V(A) - 0.6) / 0.02)) / 2
.ends
