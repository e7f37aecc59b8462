* step_late_l: a forced current of 12 mA from the step on and 15 mA from 65.5 us, after the limit is read, in either direction
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Iforce A B pwl(0 {0.77m*(ab-ba)} 5u {0.77m*(ab-ba)} 5.1u {12m*(ab-ba)} 65.5u {12m*(ab-ba)} 65.6u {15m*(ab-ba)})
Vga ga VDDG 0
Vgb gb VDDG 0
.ends limiter
