* ron_no_gates: a plain resistor with no gate nets, so the droop cannot be read
.param vdd=3.3
.subckt limiter A B SET VDDG COM
Rswitch A B 5
Rcom COM B 1
.ends limiter
