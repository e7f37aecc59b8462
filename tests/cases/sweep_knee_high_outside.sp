* sweep_knee_high_outside: sweep_plain with a triplet peaking 5.1 % above the line at 1.3 V,
* above the nominal setting and the 25 mA point
* A bump of a triplet is share times the line over its top, 10 mV either side of
* its centre, and falls to zero along a half cosine 40 mV from the centre. The
* bumps 0.1 V either side are copies of half its height and the other sign, so
* the least-squares line stays the base line.
.param vdd=3.3
* The tight tolerance keeps ngspice from taking the first Newton step after a
* bend of these ideal curves, which can be 0.03 % of the limit off.
.option reltol=1e-6
.func line(set) {0.025*max(set - 0.05, 0)}
.func shape(offset, centre, share) {share*line(centre)*(1 + offset/(centre - 0.05))*0.5*(1 + cos(pi*min(max((abs(offset) - 0.01)/0.03, 0), 1)))}
.func triplet(set, centre, share) {shape(set - centre, centre, share) - 0.5*shape(set - centre + 0.1, centre, share) - 0.5*shape(set - centre - 0.1, centre, share)}
.func limit(set) {line(set)*(1 + 0.5*max(set - 1.5, 0)) + triplet(set, 1.3, 0.051)}
.subckt limiter A B SET VDDG COM
Bswitch A B I = v(released, COM) < 0.5 ? min(limit(v(SET, COM)), v(A, B)/7) : v(A, B)/7
Brelease released COM V = 0.5*(1 + tanh(1e5*(v(SET, COM) - 2.3 + 0.1*(v(released, COM) - 0.5))))
.ends limiter
