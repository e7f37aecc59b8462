* overload_second_outside: the ideal limit, which at the second step (72 us) jumps to 30 %
* above 20 mA and falls back linearly, through 105 % 20.1 us after the step
* The knee is rounded over 0.2 mA and A has an R-C snubber, because a hard limit
* in series with 10 mH leaves V(A) without a state of its own and the solver rings it.
.param vdd=3.3
.func smin(x, y) {(x + y - sqrt((x - y) * (x - y) + 4e-8)) / 2}
.subckt limiter A B SET VDDG COM
Vover over 0 pwl(0 0 72u 0 72.01u 0.3 96.118u 0)
Bswitch A B I = smin(V(A,B) / 5, 20m * (1 + V(over)))
Rsnub A snub 100k
Csnub snub B 10p
.ends limiter
