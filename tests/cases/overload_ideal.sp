* overload_ideal: a limit of 20 mA from A to B behind 5 ohm
* The knee is rounded over 0.2 mA and A has an R-C snubber, because a hard limit
* in series with 10 mH leaves V(A) without a state of its own and the solver rings it.
.param vdd=3.3
.func smin(x, y) {(x + y - sqrt((x - y) * (x - y) + 4e-8)) / 2}
.subckt limiter A B SET VDDG COM
Bswitch A B I = smin(V(A,B) / 5, 20m)
Rsnub A snub 100k
Csnub snub B 10p
.ends limiter
