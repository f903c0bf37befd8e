netlist = "logic.v"
constraints = "abc.constr"
delay_ps = 200

[[case]]
module = "inverter"
script = "fast"
allowed = ["INV_X1"]
