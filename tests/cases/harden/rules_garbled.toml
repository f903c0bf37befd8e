["HW.a"]
value = 2.0
unit = "um"

["HG.a"
value = 0.36
unit = "um"
