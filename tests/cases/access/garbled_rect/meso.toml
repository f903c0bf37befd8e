[library]
cells = ["GARBLED_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
