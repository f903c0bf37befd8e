[library]
cells = ["PORT_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
