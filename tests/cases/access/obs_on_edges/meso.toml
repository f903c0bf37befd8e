[library]
cells = ["OBS_X1"]
lef = "cells.lef"
verilog = "cells.v"
