* sweep_low_surge: sweep_plain with 120 mA below 0.07 V of SET and 17 mA from
* there to 0.2 V, as a limit that fails at the low end before it comes onto its line
.param vdd=3.3
.option reltol=1e-6
.func line(set) {0.025*max(set - 0.05, 0)}
.func limit(set) {set < 0.07 ? 0.12 : set < 0.2 ? 0.017 : line(set)*(1 + 0.5*max(set - 1.5, 0))}
.subckt limiter A B SET VDDG COM
Bswitch A B I = v(released, COM) < 0.5 ? min(limit(v(SET, COM)), v(A, B)/7) : v(A, B)/7
Brelease released COM V = 0.5*(1 + tanh(1e5*(v(SET, COM) - 2.3 + 0.1*(v(released, COM) - 0.5))))
.ends limiter
