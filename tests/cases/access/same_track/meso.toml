[library]
cells = ["SAME_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
