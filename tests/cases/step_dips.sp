* step_dips: 600 ohm, with COM held above the lower terminal by 0.3 V (A to B) or 0.25 V (B to A)
* from 5 us to 6 us, at the peak, and by 0.1 V (A to B) or 0.15 V (B to A) from 40 us to 41 us
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Rswitch A B 600
Vshape shape 0 pwl(0 0 5u 0 5.1u {0.3*ab+0.25*ba} 6u {0.3*ab+0.25*ba} 6.1u 0
+ 40u 0 40.1u {0.1*ab+0.15*ba} 41u {0.1*ab+0.15*ba} 41.1u 0)
Bcom COM 0 V = min(v(A), v(B)) + v(shape)
Vga ga VDDG 0
Vgb gb VDDG 0
.ends limiter
