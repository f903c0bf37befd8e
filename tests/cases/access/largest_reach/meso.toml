[library]
cells = ["LEFT_FIRST_X1", "RIGHT_FIRST_X1"]
lef = "cells.lef"
verilog = "cells.v"
