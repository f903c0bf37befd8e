[library]
cells = ["GARBLED_X1"]
lef = "statement.lef"
verilog = "{cell}.v"
