* overload_second_lift_a: a plain 5 ohm switch, and A lifted to 10.6 V from 100 us to 101 us
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Rswitch A B 5
Vclamp clamp 0 10.6
Vlift lift 0 pwl(0 0 100u 0 100.1u 1 101u 1 101.1u 0)
Slift A clamp lift 0 lift
.model lift sw vt=0.5 vh=0.1 ron=1m roff=1e12
.ends limiter
