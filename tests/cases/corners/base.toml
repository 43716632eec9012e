# two corners, the slow one with its passives
[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
