[library]
cells = ["PORT_X1"]
lef = "empty.lef"
verilog = "{cell}.v"
