netlist = "logic.v"
constraints = "abc.constr"
delay_ps = 200

[[case]]
module = "multiplier"
script = "default"
allowed = ["INV_X1"]
