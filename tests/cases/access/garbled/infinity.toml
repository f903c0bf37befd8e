[library]
cells = ["GARBLED_X1"]
lef = "infinity.lef"
verilog = "{cell}.v"
