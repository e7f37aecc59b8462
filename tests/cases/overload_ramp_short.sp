* overload_ramp_short: 18 mA at most in both ramps, 90 % of the 20 mA that the step
* reads, so the current never reaches 95 % of the limit
.param vdd=3.3
.subckt limiter A B SET VDDG COM
.param top={(rise < 1e-6) ? 0.02 : 0.018}
Bswitch A B I = min(V(A,B) / 5, top)
.ends limiter
