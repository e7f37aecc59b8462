# limits whose table header is never closed
[[spec]
name = "limit_ab_ma"
min = 16
max = 24
