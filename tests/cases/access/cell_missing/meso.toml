[library]
cells = ["TWO_X1", "GONE_X1"]
lef = "*.lef"
verilog = "cells.v"
