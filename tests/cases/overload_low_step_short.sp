* overload_low_step_short: 18 mA at most in the low step, 90 % of the 20 mA that the
* step to 8 V reads, so the current never reaches 95 % of the limit
.param vdd=3.3
.subckt limiter A B SET VDDG COM
.param top={(level < 7) ? 0.018 : 0.02}
Bswitch A B I = min(V(A,B) / 5, top)
.ends limiter
