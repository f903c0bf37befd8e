[library]
cells = ["MIRROR_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
