* overload_low_step_dip: the ideal limit, which dips to 89.9 % from 60 us to 62 us in the
* low step, after the current has settled
.param vdd=3.3
.subckt limiter A B SET VDDG COM
.param depth={(level < 7) ? 0.101 : 0}
Vdip dip 0 pwl(0 0 60u 0 60.01u 1 62u 1 62.01u 0)
Bswitch A B I = min(V(A,B) / 5, 20m * (1 - depth * V(dip)))
.ends limiter
