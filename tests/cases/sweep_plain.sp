* sweep_plain: 25 mA/V from 0.05 V, rising 50 %/V faster above 1.5 V, released
* to 7 ohm above 2.35 V of SET and held again below 2.25 V
.param vdd=3.3
* The tight tolerance keeps ngspice from taking the first Newton step after a
* bend of these ideal curves, which can be 0.03 % of the limit off.
.option reltol=1e-6
.func line(set) {0.025*max(set - 0.05, 0)}
.func limit(set) {line(set)*(1 + 0.5*max(set - 1.5, 0))}
.subckt limiter A B SET VDDG COM
Bswitch A B I = v(released, COM) < 0.5 ? min(limit(v(SET, COM)), v(A, B)/7) : v(A, B)/7
Brelease released COM V = 0.5*(1 + tanh(1e5*(v(SET, COM) - 2.3 + 0.1*(v(released, COM) - 0.5))))
.ends limiter
