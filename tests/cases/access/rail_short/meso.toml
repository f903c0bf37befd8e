[library]
cells = ["RAIL_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
