[[corner]]
name = "typical"
process = "tt"
vdd = "1.2 V"
temp = 27
