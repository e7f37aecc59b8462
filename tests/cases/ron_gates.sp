* ron_gates: 5 ohm between A and B with 0.5 mV in series, so the two directions
* differ; the gates sit 320 mV below VDDG while SET is low and 20 mV (GA) and
* 12 mV (GB) below it once SET is tied to VDDG
.param vdd=3.3 first=20m second=12m
.subckt limiter A B SET VDDG COM
Rswitch A M 5
Voffset M B 0.5m
Rcom COM B 1
Bga ga COM V = v(VDDG, COM) - first - 0.3 * (v(SET, COM) < 2)
Bgb gb COM V = v(VDDG, COM) - second - 0.3 * (v(SET, COM) < 2)
.ends limiter
