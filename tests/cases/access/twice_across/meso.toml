[library]
cells = ["TWO_X1"]
lef = ["{cell}.lef", "copy.lef"]
verilog = "{cell}.v"
