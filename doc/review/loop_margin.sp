* loop_margin: phase margin and crossover of each current-limit loop at its regulating point, 50 ohm and 50 ohm with 10 mH
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
* The error amplifier under review (MM1 one finger, MP2 four fingers) is defined
* ahead of the netlist. ngspice keeps the first definition, so the deck holds
* this amplifier whichever one the netlist was last built with.
.subckt error_amp INP INN OUT PBIAS VDDG COM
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
.include {root}/build/xschem/limiter.spice
.temp {temp}
.param vdd={vdd}

* the whole block floats on COM; 1 GOhm keeps COM defined
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* ab = 1 drives A through the load with B at the bench ground, ab = 0 the mirror;
* the idle side keeps 1 mOhm and no inductance to ground
.param ab=1 henry=0

* The operating point with the extracted power stage took over ten minutes of
* gmin stepping without a guess, so each case starts from its regulating state.
* KLU solves each AC point of the extracted stage about ten times faster than
* the default sparse solver.
.option klu
.nodeset v(GA)={ab ? 0.9 : vdd} v(RA_G)={ab ? 0.9 : vdd} v(GB)={ab ? vdd : 0.9} v(RB_G)={ab ? vdd : 0.9} v(D)=1.15
Vsa sa 0 {8*ab}
Rla sa la {ab ? 50 : 1m}
Lla la A {ab*henry}
Vsb sb 0 {8*(1-ab)}
Rlb sb lb {ab ? 1m : 50}
Llb lb B {(1-ab)*henry}

* the limiter's cells, wired as in the limiter, with each regulator's gate
* output on a net of its own
XSTAGE A B GA GB XA XB COM VDDG power_stage
XBIAS PBIAS VDDG COM bias
XAB XB COM SGB PBIAS VDDG COM sense_amp
XPB XB CA QA HA SGB VDDG sense_copy
XAA XA COM SGA PBIAS VDDG COM sense_amp
XPA XA CB QB HB SGA VDDG sense_copy
XREF SET D DR COM PBIAS VDDG COM reference
XCMP D CA CB COM comparison
XPRE VR DR VCL PBIAS VDDG COM preset
XRA D DR CA QA HA RA_G VR VCL PBIAS VDDG COM regulator
XRB D DR CB QB HB RB_G VR VCL PBIAS VDDG COM regulator
XREL SET SGA SGB VDDG COM set_release

* loop breaks: 0 V in series and 0 A into the stage's gate, so the op stays closed
Vbreak_a GA RA_G dc 0 ac 0
Ibreak_a COM GA dc 0 ac 0
Vbreak_b GB RB_G dc 0 ac 0
Ibreak_b COM GB dc 0 ac 0

.control
set cases = ( ab ba l_ab l_ba )
set sides = ( a b a b )
set forward = ( 1 0 1 0 )
set henries = ( 0 0 10m 10m )

foreach index 1 2 3 4
  set case = $cases[$index]
  set side = $sides[$index]
  alterparam ab = $forward[$index]
  alterparam henry = $henries[$index]
  reset

  * regulating point
  op
  let op_{$case}_ma = -1000 * i(vs{$side})
  let gate_{$case}_v = v(g{$side}) - v(com)
  print op_{$case}_ma gate_{$case}_v

  * voltage and current injection
  alter vbreak_{$side} acmag=1
  ac dec 50 1 1g
  set first = $curplot
  alter vbreak_{$side} acmag=0
  alter ibreak_{$side} acmag=1
  ac dec 50 1 1g

  * loop gain
  * With 1 V injected in series and 1 A into the stage's gate, the closed-loop
  * responses x = v(gate) + i(regulator to gate) give T = -x / (1 + x).
  let response = {$first}.v(g{$side}) - {$first}.v(com) - i(vbreak_{$side})
  let loop_gain = -response / (1 + response)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  let hertz = real(frequency)

  * every unity-gain crossing
  let points = length(gain_db)
  let lower = gain_db[0, points - 2]
  let upper = gain_db[1, points - 1]
  let crossing = (lower gt 0) ne (upper gt 0)
  let fraction = crossing * lower / (crossing * (lower - upper) + 1 - crossing)
  let phase_start = phase_deg[0, points - 2]
  let phase_end = phase_deg[1, points - 1]
  let margins = 180 - abs(phase_start + fraction * (phase_end - phase_start))
  let hertz_start = hertz[0, points - 2]
  let hertz_end = hertz[1, points - 1]
  let crossovers = hertz_start * (hertz_end / hertz_start) ^ fraction

  * worst crossing; a loop that never crosses unity prints 0 deg at 0 kHz
  let crossings_{$case} = floor(mean(crossing) * length(crossing) + 0.5)
  let worst = vecmin(crossing * margins + (1 - crossing) * 1e6)
  let pm_{$case}_deg = (crossings_{$case} gt 0) ? worst : 0
  let chosen = crossing * (margins le worst)
  let crossover_{$case}_khz = vecmax(chosen * crossovers) / 1000
  print crossings_{$case} pm_{$case}_deg crossover_{$case}_khz
end
.endc
.end
