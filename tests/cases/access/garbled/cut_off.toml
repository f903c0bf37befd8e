[library]
cells = ["GARBLED_X1"]
lef = "cut_off.lef"
verilog = "{cell}.v"
