["HG.a"]
value = 0.36
unit = "um"
kit = "Act.a"
check = "guard ring Activ width"
