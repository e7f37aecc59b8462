* measure: a crossing that the waveform reaches
v1 a 0 pulse(0 1 1u 1n 1n 5u 10u)
r1 a b 1k
c1 b 0 1n
.control
tran 10n 5u
meas tran tcross when v(b)=0.5 rise=1
print tcross
.endc
.end
