# Cells each module of logic.v may map to, with ABC's default script and with
# buffering under the constraints of abc.constr.
netlist = "logic.v"
constraints = "abc.constr"
delay_ps = 200

[[case]]
module = "inverter"
script = "default"
required = ["INV_X1"]
allowed = ["INV_X1"]

[[case]]
module = "inverter"
script = "buffered"
required = ["INV_X1"]
allowed = ["INV_X1"]

[[case]]
module = "and_not"
script = "default"
required = ["ISOLO_X1"]
allowed = ["ISOLO_X1"]

[[case]]
module = "and_not"
script = "buffered"
required = ["ISOLO_X1"]
allowed = ["ISOLO_X1"]

[[case]]
module = "buffers"
script = "default"
allowed = []

[[case]]
module = "buffers"
script = "buffered"
allowed = []

[[case]]
module = "fanout"
script = "default"
allowed = ["INV_X1", "INV_X4", "BUF_X4", "ISOLO_X1"]

[[case]]
module = "fanout"
script = "buffered"
required = ["BUF_X4", "ISOLO_X1"]
allowed = ["INV_X1", "INV_X4", "BUF_X4", "ISOLO_X1"]

# 256 loads on one net take buffers in more than one level
[[case]]
module = "tree"
script = "buffered"
required = ["BUF_X4", "ISOLO_X1"]
allowed = ["INV_X1", "INV_X4", "BUF_X4", "ISOLO_X1"]

# One inverted enable for 64 gates, where one INV_X4 could serve many of them
[[case]]
module = "nand_bus"
script = "buffered"
required = ["INV_X4"]
allowed = ["INV_X1", "INV_X4", "BUF_X4", "ISOLO_X1"]
listed = "synthesis:inv_x4"
