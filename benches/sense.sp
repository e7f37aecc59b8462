* sense: lag and step response of the A to B sense chain, from the load current to the copied current

Vcom COM 0 0
Vsupply VDDG COM {vdd}

* One direction is enough: both sense paths are the same cells, and the stage
* bench measures the power stage each way.
XSTAGE A B VDDG VDDG XA XB COM VDDG power_stage
XBIAS PBIAS VDDG COM bias
XAB XB COM SGB PBIAS VDDG COM sense_amp
XPB XB CA QA HA SGB VDDG sense_copy

* The idle path can only source current, so in the limiter its amplifier
* turns its pass device off and XA follows A; SA then carries nothing.
Vxa XA A 0

* copy drains at their levels while A to B regulates at SET 0.80 V
* CA sits at V(D), 1.09 V (ff_hot) to 1.22 V (ss_cold) above COM. R and H sit
* 0.21 V to 0.30 V and 0.43 V to 0.66 V below VDDG, where their copies are
* stronger than the release and hold sinks.
Vca CA COM 1.15
Vqa QA VDDG -0.25
Vha HA VDDG -0.5

* load current at the nominal limit, stepped to 7 times it at 0.2 us
.param nominal=18.75m
Iload B A dc {nominal} ac 1 pwl(0 {nominal} 0.2u {nominal} 0.21u {7*nominal})

* With the extracted stage KLU runs the deck in 13 s at tt, against 192 s with
* the default solver. Without a guess every operating point went through gmin
* stepping, which took most of the run.
.option klu
.nodeset v(a)=0.05 v(b)=-0.05 v(xb)=0 v(sgb)={vdd - 1.45} v(pbias)={vdd - 1.3}

.control
* final copy of the step, from the operating point at 7 times the limit
let nominal = @iload[dc]
let high = 7 * nominal
alter iload dc = $&high
op
let final = i(vca)
let sense_ratio_7x = high / final
print sense_ratio_7x
setplot const
alter iload dc = $&nominal

* lag at the limit
* Linear steps of 10 kHz land on both frequencies and keep the phase continuous.
ac lin 30 10k 300k
let lag_deg = -180 / pi * cph(i(vca))
meas ac sense_lag_100k_deg find lag_deg at=100k
meas ac sense_lag_300k_deg find lag_deg at=300k

* step to 7 times the limit
tran 20n 6.2u
let copied = i(vca)
let sense_ratio = nominal / copied[0]
print sense_ratio

* report time
* The crossing lies between the last sample outside 10 % of the final copy
* and the next. A copy still outside the band at the end prints 6 us, past
* the row, and so does one already inside it before the step, which has not
* followed the load at all.
let error = abs(i(vca) / op1.final - 1)
let outside = error gt 0.1
let before = vecmin(error + 10 * (time ge 0.2u))
let last = vecmax(time * outside)
let next = vecmin(time + (time le last))
let error_last = vecmax(error * (time eq last))
let error_next = vecmax(error * (time eq next))
let reported = (last lt vecmax(time)) * (before gt 0.1)
let drop = reported ? error_last - error_next : 1
let crossing = last + (error_last - 0.1) / drop * (next - last)
let sense_report_us = reported ? (crossing - 0.2u) * 1e6 : 6
print sense_report_us
.endc
.end
