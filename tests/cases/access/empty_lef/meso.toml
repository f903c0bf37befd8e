[library]
cells = ["EMPTY_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
