* step_late: 600 ohm, and 3 mA more load current from 65.5 us on in either direction, after the limit is read
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Rswitch A B 600
Ilate A B pwl(0 0 65.5u 0 65.6u {3m*(ab-ba)})
Vga ga VDDG 0
Vgb gb VDDG 0
.ends limiter
