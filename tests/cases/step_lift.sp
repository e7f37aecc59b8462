* step_lift: 600 ohm, and A clamped to 9.5 V from 50 us to 51 us in the A to B run only
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Rswitch A B 600
Vclamp clamp 0 9.5
Vlift lift 0 pwl(0 0 50u 0 50.1u {ab} 51u {ab} 51.1u 0)
Slift A clamp lift 0 lift
.model lift sw vt=0.5 vh=0.1 ron=1m roff=1e12
Vga ga VDDG 0
Vgb gb VDDG 0
.ends limiter
