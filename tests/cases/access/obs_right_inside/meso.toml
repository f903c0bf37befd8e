[library]
cells = ["OBS_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
