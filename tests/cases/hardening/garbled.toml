["HG.a"
value = 0.36
