* broken: a deck that names a model nobody defines
v1 top 0 2
r1 top mid 1k
m1 mid top 0 0 nomodel w=1u l=1u
.control
op
print v(mid)
.endc
.end
