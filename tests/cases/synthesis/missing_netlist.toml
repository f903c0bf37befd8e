netlist = "missing.v"
constraints = "abc.constr"
delay_ps = 200

[[case]]
module = "inverter"
script = "default"
allowed = ["INV_X1"]
