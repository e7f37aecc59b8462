* overload_ramp_dip_first: the ideal limit, which dips from 950 us to 952 us to 89.9 % in
* the ramp into 50 ohm and to 93 % in the ramp to 120 % of demand
.param vdd=3.3
.subckt limiter A B SET VDDG COM
.param depth={(rise < 1e-6) ? 0 : ((ohms < 60) ? 0.101 : 0.07)}
Vdip dip 0 pwl(0 0 950u 0 950.01u 1 952u 1 952.01u 0)
Bswitch A B I = min(V(A,B) / 5, 20m * (1 - depth * V(dip)))
.ends limiter
