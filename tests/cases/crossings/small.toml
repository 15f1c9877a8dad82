include = "tests/cases/crossings/small_rows.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.32
temp = 85
