* overload_second_lift_b: a plain 5 ohm switch, A held at -1 V from 100 us to 102 us and
* COM taken to -10.4 V from 100.5 us to 101.5 us, so B stands 10.4 V above COM and A 9.4 V
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Rswitch A B 5
Vclamp clamp 0 -1
Vlift lift 0 pwl(0 0 100u 0 100.1u 1 102u 1 102.1u 0)
Slift A clamp lift 0 lift
.model lift sw vt=0.5 vh=0.1 ron=1m roff=1e12
Vcom COM 0 pwl(0 0 100.5u 0 100.6u -10.4 101.5u -10.4 101.6u 0)
.ends limiter
