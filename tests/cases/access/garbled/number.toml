[library]
cells = ["GARBLED_X1"]
lef = "number.lef"
verilog = "{cell}.v"
