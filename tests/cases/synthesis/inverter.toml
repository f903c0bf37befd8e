netlist = "logic.v"
constraints = "abc.constr"
delay_ps = 200

[[case]]
module = "inverter"
script = "default"
required = ["INV_X1"]
allowed = ["INV_X1"]
