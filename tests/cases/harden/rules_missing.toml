["HW.a"]
value = 2.0
unit = "um"

["HG.a"]
value = 0.36
unit = "um"

["HG.b"]
value = 3.0
unit = "um"

["HG.c"]
value = "closed"
unit = ""

["HG.d"]
value = 1.0
unit = "um"

["HG.e"]
value = 0.40
unit = "um"
