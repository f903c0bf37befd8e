# hv island as drawn in LSUP_X1: ring outside ThickGateOx with HG.e, centred on the middle VDD line of a
# double-height cell, one PMOS row below the rail and one above it.
row_height = 5.04
rows = 2
pmos_width = 0.30

[[step]]
layer = "NWell enclosure of ntap1"
rules = ["HG.e"]

[[step]]
layer = "ntap1 ring"
rules = ["HG.a"]

[[step]]
layer = "ThickGateOx space and extension"
rules = ["TGO.b", "TGO.c"]

[[step]]
layer = "PMOS Activ"
width = "pmos_width"

[[step]]
layer = "ThickGateOx extension and space"
rules = ["TGO.c", "TGO.b"]

[[step]]
layer = "ntap1 ring"
rules = ["HG.a"]

[[step]]
layer = "NWell enclosure of ntap1"
rules = ["HG.e"]
