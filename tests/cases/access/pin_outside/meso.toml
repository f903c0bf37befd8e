[library]
cells = ["INV_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
