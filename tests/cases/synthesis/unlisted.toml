netlist = "logic.v"
constraints = "abc.constr"
delay_ps = 200

[[case]]
module = "fanout"
script = "buffered"
allowed = ["INV_X1", "ISOLO_X1"]
