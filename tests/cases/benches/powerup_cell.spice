* LSUP_X1 stand-in: X pulses to {early} just after a fast VDD rises, to {late} while a slow VDD is still low,
* and goes to {ending} near the end of the run
.subckt LSUP_X1 A X VDD VSS VDDH VSSH
BX X VSS V = {early} * (V(VDD) > 0.6) * (time < 5u) + {late} * (V(VDD) < 0.6) * (time > 10u) + {ending} * (time > 105u)
.ends LSUP_X1
