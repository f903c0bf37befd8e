[library]
cells = ["EDGE_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
