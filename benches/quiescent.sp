* quiescent: gate-supply current with the switch on, A and B tied to COM through 1 kohm, SET at 0.80 V

* the whole block floats on COM; 1 GOhm keeps COM defined
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8
Ra A COM 1k
Rb B COM 1k

Xdut A B SET VDDG COM limiter

.control
op
let iq_ua = -1e6 * i(vsupply)
let ga_v = v(xdut.ga) - v(com)
let gb_v = v(xdut.gb) - v(com)
print iq_ua ga_v gb_v
.endc
.end
