* overload_low_step_outside: the ideal limit, which in the low step (5 us) drops to 30 %
* below 20 mA and recovers linearly, through 95 % 20.1 us after the step; the step to
* 8 V that reads the limit sees 20 mA
.param vdd=3.3
.subckt limiter A B SET VDDG COM
.param low={(level < 7) ? 1 : 0}
Vdip dip 0 pwl(0 0 5u 0 5.01u 0.3 29.118u 0)
Bswitch A B I = min(V(A,B) / 5, 20m * (1 - low * V(dip)))
.ends limiter
