* step_shape: 600 ohm with the load current shaped by a source across the switch,
* and the gates offset from VDDG, gb above it in the B to A run only
* 5 us to 6 us the peak, 30 us to 31 us the dip, 65.2 us to 65.7 us a deeper dip after 65 us
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Rswitch A B 600
Ishape A B pwl(0 0 5u 0 5.1u {4m*(ab-ba)} 6u {4m*(ab-ba)} 6.1u 0
+ 30u 0 30.1u {-5m*ab+2m*ba} 31u {-5m*ab+2m*ba} 31.1u 0
+ 65.2u 0 65.3u {8m*(ba-ab)} 65.6u {8m*(ba-ab)} 65.7u 0)
Vga ga VDDG -0.1
Vgb gb VDDG pwl(0 -0.2 40u -0.2 40.1u {0.35*ba-0.2} 41u {0.35*ba-0.2} 41.1u -0.2)
.ends limiter
