[library]
cells = ["SUPPLY_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
