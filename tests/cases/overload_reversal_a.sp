* overload_reversal_a: the ideal limit either way, raised to 4 times for 1.01 us from 36 us,
* after the reversal, and COM lifted to 1.45 V from 45 us to 46 us, 0.45 V above A
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Vraise raise 0 pwl(0 1 36u 1 36.01u 4 37.01u 4 37.02u 1)
Bswitch A B I = max(min(V(A,B) / 5, 20m * V(raise)), -20m * V(raise))
Vcom COM 0 pwl(0 0 45u 0 45.1u 1.45 46u 1.45 46.1u 0)
.ends limiter
