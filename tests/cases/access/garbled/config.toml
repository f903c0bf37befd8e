[library
cells = ["GARBLED_X1"]
