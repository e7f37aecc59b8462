* overload_reversal_b: the ideal limit either way, raised to 4 times for 0.99 us from 36 us,
* and COM lifted to 0.43 V just as the reversal starts at 35 us, while B is still at 0 V
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Vraise raise 0 pwl(0 1 36u 1 36.01u 4 36.99u 4 37u 1)
Bswitch A B I = max(min(V(A,B) / 5, 20m * V(raise)), -20m * V(raise))
Vcom COM 0 pwl(0 0 34.8u 0 34.9u 0.43 35.02u 0.43 35.03u 0)
.ends limiter
