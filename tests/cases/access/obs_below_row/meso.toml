[library]
cells = ["LSUP_X1"]
lef = "{cell}.lef"
verilog = "../../../../verilog/{cell}.v"
