[library]
cells = ["TWO_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
