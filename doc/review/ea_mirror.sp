* ea_mirror: EA as built (MM1 one finger, MP2 four) against the one it replaces (MM1 four fingers, MP2 one), open loop into 1.3 pF, its slew and its idle draw
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.include {root}/build/xschem/limiter.spice
.temp {temp}

* the amplifier under review
.subckt ea_after INP INN OUT PBIAS VDDG COM
XMT TAIL PBIAS VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=2 m=1
XMI1 N1 INN TAIL VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=1
XMI2 N2 INP TAIL VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=1
XMD1 N1 N1 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMD2 N2 N2 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMM1 P1 N1 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMM2 OUT N2 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=16 nf=4 m=1
XMP1 P1 P1 VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMP2 OUT P1 VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=4 m=1
.ends

* the amplifier before the change
.subckt ea_before INP INN OUT PBIAS VDDG COM
XMT TAIL PBIAS VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=2 m=1
XMI1 N1 INN TAIL VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=1
XMI2 N2 INP TAIL VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=16 nf=1 m=1
XMD1 N1 N1 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMD2 N2 N2 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMM1 P1 N1 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=16 nf=4 m=1
XMM2 OUT N2 COM COM sky130_fd_pr__nfet_g5v0d10v5 L=4 W=16 nf=4 m=1
XMP1 P1 P1 VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 m=1
XMP2 OUT P1 VDDG VDDG sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 m=1
.ends

Vcom COM 0 0
Vsupply VDDG COM {vdd}
XBIAS PBIAS VDDG COM bias

* Each amplifier has its own supply source. INP is the reference node at
* 1.2 V and INN follows OUT plus 0.3 V, so the output sits near the regulated
* gate level. The open-loop gain is taken from the follower's response H as
* H / (1 - H).
Vinp INP COM 1.2 ac 1
Vnew VN VDDG 0
Vold VO VDDG 0
Xnew INP INN_N OUT_N PBIAS VN COM ea_after
Xold INP INN_O OUT_O PBIAS VO COM ea_before
Cgate_n OUT_N COM 1.3p
Cgate_o OUT_O COM 1.3p
Bfb_n INN_N COM v = v(OUT_N) + 0.3
Bfb_o INN_O COM v = v(OUT_O) + 0.3

* slew: INN stepped from 0.2 V under INP to 0.2 V over it at 2 us and back at 12 us
Vslew SL COM pwl(0 1.0 2u 1.0 2.01u 1.4 12u 1.4 12.01u 1.0)
Vsn SN VDDG 0
Vso SO VDDG 0
Xslew_n INP SL SOUT_N PBIAS SN COM ea_after
Xslew_o INP SL SOUT_O PBIAS SO COM ea_before
Cslew_n SOUT_N COM 1.3p
Cslew_o SOUT_O COM 1.3p

.control
op
let out_new_v = v(out_n)
let out_old_v = v(out_o)
let iq_new_ua = -1e6 * i(vnew)
let iq_old_ua = -1e6 * i(vold)
print out_new_v out_old_v iq_new_ua iq_old_ua

ac dec 40 1 100meg
let open_n = v(out_n) / (1 - v(out_n))
let open_o = v(out_o) / (1 - v(out_o))
let gain_n = db(open_n)
let gain_o = db(open_o)
let dc_gain_new_db = gain_n[0]
let dc_gain_old_db = gain_o[0]
let phase_n = 180 / pi * cph(open_n)
let phase_o = 180 / pi * cph(open_o)
meas ac unity_new_hz when gain_n=0 fall=1
meas ac unity_old_hz when gain_o=0 fall=1
meas ac phase_new_deg find phase_n at=unity_new_hz
meas ac phase_old_deg find phase_o at=unity_old_hz
* phase at 300 kHz, near where the loop crosses into 50 ohm
meas ac lag300k_new_deg find phase_n at=300k
meas ac lag300k_old_deg find phase_o at=300k
print dc_gain_new_db dc_gain_old_db unity_new_hz unity_old_hz phase_new_deg phase_old_deg lag300k_new_deg lag300k_old_deg

tran 2n 22u
let top = {vdd} - 0.2
let rise_to = {vdd} - 0.5
meas tran fall_new_at when v(sout_n)=1.0 fall=1
meas tran fall_old_at when v(sout_o)=1.0 fall=1
meas tran rise_new_at when v(sout_n)=rise_to rise=1 from=12u
meas tran rise_old_at when v(sout_o)=rise_to rise=1 from=12u
let fall_new_us = 1e6 * fall_new_at - 2
let fall_old_us = 1e6 * fall_old_at - 2
let rise_new_us = 1e6 * rise_new_at - 12
let rise_old_us = 1e6 * rise_old_at - 12
print fall_new_us fall_old_us rise_new_us rise_old_us
.endc
.end
