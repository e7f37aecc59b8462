* overload_held_inside: a sine of 300 us period, 4.9 % peak to peak about 16.1 mA
* at 1.2 times the demand (source 1.32 V) and 2.0 % about 23.9 mA at 2.0 times (2.2 V),
* none while the limit is read
* The knee is rounded over 0.2 mA and A has an R-C snubber, because a hard limit
* in series with 10 mH leaves V(A) without a state of its own and the solver rings it.
.param vdd=3.3
.func smin(x, y) {(x + y - sqrt((x - y) * (x - y) + 4e-8)) / 2}
.subckt limiter A B SET VDDG COM
.param top={(henry < 1e-6) ? 0.02 : ((level < 1.7) ? 0.0161 : 0.0239)}
.param ripple={(henry < 1e-6) ? 0 : ((level < 1.7) ? 0.0245 : 0.01)}
Bswitch A B I = smin(V(A,B) / 5, top * (1 + ripple * sin(2 * pi * time / 300u)))
Rsnub A snub 100k
Csnub snub B 10p
.ends limiter
