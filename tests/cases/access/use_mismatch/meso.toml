[library]
cells = ["MISMATCH_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
