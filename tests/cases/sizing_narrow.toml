# limits whose B to A floor sits above the slow corners' limit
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
max = 24
unit = "mA"

[[spec]]
name = "limit_ba_ma"
min = 16.4
max = 24
unit = "mA"
