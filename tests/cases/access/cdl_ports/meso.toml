[library]
cells = ["CDL_X1"]
lef = "{cell}.lef"
verilog = "verilog/{cell}.v"
schematic = "{cell}.cdl"
