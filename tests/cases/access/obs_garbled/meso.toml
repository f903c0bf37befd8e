[library]
cells = ["OBS_X1"]
lef = "cells.lef"
verilog = "../obs_on_edges/cells.v"
