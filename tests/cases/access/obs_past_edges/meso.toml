[library]
cells = ["M2_LEFT_X1", "M2_RIGHT_X1", "M2_BOTTOM_X1", "M2_TOP_X1", "M3_TOP_X1", "M1_LEFT_X1", "M1_RIGHT_X1", "M1_BOTTOM_X1"]
lef = "cells.lef"
verilog = "cells.v"
