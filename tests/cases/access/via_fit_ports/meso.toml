[library]
cells = ["WIDE_X1", "SHORT_X1", "TALL_X1", "THIN_X1", "SPLIT_X1", "GAP_X1"]
lef = "cells.lef"
verilog = "../via_fit/cells.v"
