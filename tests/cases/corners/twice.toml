include = "tests/cases/corners/base.toml"

[[corner]]
name = "slow"
process = "ss"
vdd = 0.9
temp = -40
