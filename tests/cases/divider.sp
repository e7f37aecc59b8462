* divider: a deck without the kit, for the runner's tests
v1 top 0 2
r1 top mid 1k
r2 mid 0 3k
.control
set wr_singlescale
set wr_vecnames
op
let half = v(mid)
print half
dc v1 0 2 1
wrdata sweep.txt v(mid)
.endc
.end
