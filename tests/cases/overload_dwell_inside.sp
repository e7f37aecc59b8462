* overload_dwell_inside: the ideal limit, which at the second step (540 us) drops to 30 %
* below 20 mA and recovers linearly, through 95 % 19.9 us after the step
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Vdip dip 0 pwl(0 0 540u 0 540.01u 0.3 563.878u 0)
Bswitch A B I = min(V(A,B) / 5, 20m * (1 - V(dip)))
.ends limiter
