* loop: phase margin and crossover of each current-limit loop at its regulating point, 50 ohm and 50 ohm with 10 mH, and A to B with 0.35 V across MA

* the whole block floats on COM; 1 GOhm keeps COM defined
Rcom COM 0 1G
Vsupply VDDG COM {vdd}
Vset SET COM 0.8

* ab = 1 drives A through the load with B at the bench ground, ab = 0 the mirror;
* the idle side keeps 1 mOhm and no inductance to ground
.param ab=1 henry=0 source=8 guess=0.9

* The operating point with the extracted power stage took over ten minutes of
* gmin stepping without a guess, so each case starts from its regulating state.
* KLU solves each AC point of the extracted stage about ten times faster than
* the default sparse solver.
.option klu
.nodeset v(GA)={ab ? guess : vdd} v(RA_G)={ab ? guess : vdd} v(GB)={ab ? vdd : guess} v(RB_G)={ab ? vdd : guess} v(D)=1.15
Vsa sa 0 {source*ab}
Rla sa la {ab ? 50 : 1m}
Lla la A {ab*henry}
Vsb sb 0 {source*(1-ab)}
Rlb sb lb {ab ? 1m : 50}
Llb lb B {(1-ab)*henry}

* the limiter's cells, wired as in the limiter, with each regulator's gate
* output on a net of its own. The release detector is left out: at SET 0.80 V
* it only holds an off pfet on each sense gate, and with it in the deck every
* B to A operating point fell through gmin stepping to source stepping, which
* took several minutes on the extracted power stage.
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

* loop breaks: 0 V in series and 0 A into the stage's gate, so the op stays closed
Vbreak_a GA RA_G dc 0 ac 0
Ibreak_a COM GA dc 0 ac 0
Vbreak_b GB RB_G dc 0 ac 0
Ibreak_b COM GB dc 0 ac 0

.control
set cases = ( ab ba l_ab l_ba t_ab )
set sides = ( a b a b a )
set forward = ( 1 0 1 0 1 )
set henries = ( 0 0 10m 10m 0 )
* gate guesses; MA carries the limit at about 1.25 V in the triode case
set guesses = ( 0.9 0.9 0.9 0.9 1.25 )

foreach index 1 2 3 4 5
  set case = $cases[$index]
  set side = $sides[$index]
  alterparam ab = $forward[$index]
  alterparam henry = $henries[$index]
  alterparam guess = $guesses[$index]
  if $index eq 5
    alterparam source = $triode_source
  end
  reset

  * regulating point
  op
  let op_{$case}_ma = -1000 * i(vs{$side})
  let gate_{$case}_v = v(g{$side}) - v(com)
  print op_{$case}_ma gate_{$case}_v

  * The triode case puts 0.35 V across MA at the limit that this case found,
  * with this case's sensed drop below it, so no corner needs a level of its own.
  if $index eq 1
    let triode = op_ab_ma / 1000 * 50 + 0.35 + v(com)
    set triode_source = $&triode
  end
  if $index eq 5
    let vds_t_ab_v = v(a) - v(com)
    print vds_t_ab_v
  end

  * voltage and current injection
  * Every crossing lies between 14 kHz and 1.02 MHz at every corner. Swept from
  * 1 Hz to 1 GHz, the loop gain stayed above 23 below 1 kHz and under 0.08
  * above 4 MHz, so the narrower sweep keeps them all.
  alter vbreak_{$side} acmag=1
  ac dec 50 1k 10meg
  set first = $curplot
  alter vbreak_{$side} acmag=0
  alter ibreak_{$side} acmag=1
  ac dec 50 1k 10meg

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
