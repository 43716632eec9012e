include = "tests/cases/corners/base.toml"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "wcs"
