* sweep_never_released: sweep_plain held at 40 mA at most, with no release
.param vdd=3.3
* The tight tolerance keeps ngspice from taking the first Newton step after a
* bend of these ideal curves, which can be 0.03 % of the limit off.
.option reltol=1e-6
.func line(set) {0.025*max(set - 0.05, 0)}
.func limit(set) {min(line(set)*(1 + 0.5*max(set - 1.5, 0)), 0.04)}
.subckt limiter A B SET VDDG COM
Bswitch A B I = min(limit(v(SET, COM)), v(A, B)/7)
.ends limiter
