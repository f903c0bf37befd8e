[library]
cells = ["ABOVE_FAR_X1", "BELOW_FAR_X1", "ABOVE_NEAR_X1", "BELOW_NEAR_X1", "BOTH_FAR_X1", "BOTH_NEAR_X1"]
lef = "cells.lef"
verilog = "cells.v"
