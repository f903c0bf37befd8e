[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}
