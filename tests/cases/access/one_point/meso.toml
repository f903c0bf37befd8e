[library]
cells = ["ONE_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
