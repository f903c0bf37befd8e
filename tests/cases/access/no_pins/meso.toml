[library]
cells = ["NOPIN_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
