# limits whose A to B row has no ceiling
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "tt_3v0"
process = "tt"
vdd = 3.0
temp = 27

[[spec]]
name = "limit_ab_ma"
min = 16
unit = "mA"

[[spec]]
name = "limit_ba_ma"
min = 16
max = 24
unit = "mA"
