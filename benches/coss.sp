* coss: output capacitance at A with the switch off, by charge sharing with 50 pF and from an ac run

Vcom COM 0 0

* VDDG is held at 0 V and not fed from {vdd}. Until the undervoltage lockout
* exists, taking the gate supply away is the only way to hold both gates at
* COM, and it is the state the lockout will enforce below its threshold.
Vsupply VDDG COM 0
Vset SET COM 0
Vb B COM 0

* 1 V step with a 10 ns edge through 50 pF onto A
Vstep step COM pwl(0 0 100n 0 110n 1)
Cshare step A 50p

* During the step the probe sits at 0 V behind 1 GOhm, which only gives A a
* DC path for the operating point (50 ms with 50 pF). The ac run shorts it
* to drive A at 0.5 V.
Vprobe probe COM dc 0 ac 0
Rprobe probe A 1G

* the limiter's own current at A
Vpin A pin 0
Xdut pin B SET VDDG COM limiter

.control
tran 0.1n 120n

* Charge sharing. The charge through 50 pF is 50p (Vstep - V(A)), so
* Coss = 50p (Vstep / V(A) - 1). We read it 1 ns after the edge, once the
* charge has settled, because the step lifts the floating gates by about
* 0.27 V. At ff_hot the power devices then drain A by about 1 mV in 10 ns,
* which would read as a fifth more capacitance.
meas tran step_v find v(step) at=111n
meas tran shared_v find v(a) at=111n
let coss_pf = 50 * (step_v / shared_v - 1)
print coss_pf

* small signal at half the step
* Below about 1 MHz the floating gates' leakage lets the power devices' gm
* show as capacitance at the hot corners. From there up the reading is flat
* at every corner, and we take it at 10 MHz.
alter rprobe = 1m
alter vprobe dc = 0.5
alter vprobe acmag = 1
ac lin 1 10meg 10meg
let coss_ac_pf = real(1e12 * imag(i(vpin)) / (2 * pi * real(frequency)))

let coss_ratio = tran1.coss_pf / coss_ac_pf
print coss_ac_pf coss_ratio
.endc
.end
