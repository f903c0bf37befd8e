[library]
cells = ["STUB_X1"]
lef = "{cell}.lef"
verilog = "{cell}.v"
