# hv island as first planned: one 5.04 um row, ntap1 ring inside the kit's minimum enclosures.
# Each step names the rule that sets it; widths come from the rule table at run time.
row_height = 5.04
rows = 1
pmos_width = 0.30

[[step]]
layer = "NWell enclosure of ntap1"
rules = ["NW.e"]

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
rules = ["NW.e"]
