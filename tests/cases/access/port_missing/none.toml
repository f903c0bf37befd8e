[library]
cells = ["PORT_X1"]
lef = "none.lef"
verilog = "{cell}.v"
