Sizing and the limiter schematic
================================

The limiter holds the load current at (N + 1) k m VSET / Rset. AR and MR copy SET onto Rset, and the pfet mirror MR1 and MR2 returns that current into the diode MD. The comparison devices MCA and MCB share MD's gate and are m times its width. Each sense amplifier holds the free terminal of its sense finger at COM through a pfet pass device, whose 1/k copy feeds the comparison node of the loop that gates the other device. When the copied current exceeds what the comparison device can sink at MD's drain voltage, the node rises and its error amplifier pulls the gate down, until the two drain voltages match. The sense current is drawn from VDDG and leaves through the load terminal, so the load carries N + 1 sense currents.

``python -m skims size`` reads the specification, ``design/power_stage.json``, the device tables and the Pelgrom fit, and writes ``design/limiter.json``. ``python -m skims schematic`` draws the cells from it, and ``make`` sizes again so that ``[[rebuilt]]`` can compare the committed file with a fresh one.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Cell
     - Ports
     - Contents
   * - ``limiter``
     - A, B, SET, VDDG, COM
     - ``power_stage``, the bias, both sense paths, ``reference``, ``comparison``, ``preset``, and one ``regulator`` for each gate (RA drives GA, RB drives GB)
   * - ``bias``
     - PBIAS, VDDG, COM
     - res_xhigh_po from VDDG into an nfet diode, mirrored into the pfet diode that biases every amplifier's tail (1.3 uA at ss_cold to 2.2 uA at ff_hot)
   * - ``sense_amp``, ``reference_amp``, ``error_amp``
     - INP, INN, OUT, PBIAS, VDDG, COM
     - symmetric OTA with a pfet input pair (its well at VDDG), nfet diode loads and an nfet and a pfet output mirror, so OUT swings to either rail
   * - ``sense_copy``
     - X, C, R, H, G, VDDG
     - the pass device of a sense path (k fingers), its copy for the comparison node (one finger), a second copy for the release detector and a third, 5 % wider, for the hold of an active loop
   * - ``reference``
     - SET, IREF, IREP, RB, PBIAS, VDDG, COM
     - AR, MR, AR's output capacitor, Rset from RN to RB, and MR1 to MR3 (MR3 gives a copy of Iref to ``preset``)
   * - ``comparison``
     - D, CA, CB, COM
     - MD, MCA and MCB
   * - ``preset``
     - VR, DR, VCL, PBIAS, VDDG, COM
     - the levels both loops share: VR from a replica nfet (L 0.5 um like MA) on two bias units, DR from a copy of MD on Iref, and VCL from a diode chain on a long pfet
   * - ``regulator``
     - D, DR, C, L, H, G, VR, VCL, PBIAS, VDDG, COM
     - the error amplifier, the compensation with its preset switches, the detector that tells an active loop from an idle one with its release delay, the comparison-node clamp, the take-over pull-down and the lockout's clamp nfet
   * - ``set_release``
     - SET, SGA, SGB, VDDG, COM
     - the release of the limit through SET: a pfet on SET against a long nfet on SET, with three more fingers switched in until it trips, two inverters, and pfets that hold both sense pass devices off while released

The UV input of the clamps is tied to COM inside ``limiter`` until the lockout exists, and the error amplifiers' pull-ups have no disable yet. Both stand in ``signoff/pending`` under ``skims:cell:uvlo``.

Each loop is compensated by cap_mim_m3_1 in series with an nfet held on by VDDG, from the gate to the comparison node. The comparison node is then the loop's integrating node, so the error amplifier's offset only moves MCA's drain voltage and hardly the limit. A res_xhigh_po in place of the nfet let ngspice's operating point settle on a false solution, with the resistor's middle node near 1e15 V, where the kit's voltage coefficient makes the resistor negative.

While a loop is idle its gate sits at VDDG and the compensation is switched off both ends. Its gate-side plate is held at VR, which the replica puts near the regulated gate, and its other plate at DR, a copy of V(D). When the loop takes over, both switches close and the capacitor already holds about the voltage it needs, so no excess current has to wait for the integral path to walk the gate down from VDDG. The switches are driven by T, which a small pfet on the gate raises once the gate has left VDDG by about a threshold. Once T is high, a second path holds it while H is high, a third copy of the sense current 5 % wider than the comparison copy (MKH) against the comparison device's fingers, so above about 95 % of the limit. A first version held T on the error amplifier's pair, which the closed compensation keeps balanced whatever the load, so it held a loop active down to 80 % and a second overload then found the capacitor charged the wrong way (seventh review, finding 28). Without that hold, a load that needs the gate within a threshold of VDDG (a few hundred mV across the switch) dropped T, ran its loop without compensation, and oscillated (sixth review, findings 25 and 26). The gate-side switch is a transmission gate for the same case, because an nfet alone stops passing the gate near 2 V. Holding the plate at V(D) itself was tried first. Each switching event then dumped the capacitor's charge into MD's node and moved both loops' reference, and the limiter chattered between the loops at its operating point.

While the current is below the limit, ML holds the comparison node 137 mV (ss_cold) to 327 mV (ff_hot) below V(D), as the fifth review measured,, so it does not start from COM when the current crosses the limit. The clamp's current at the trip point falls with that offset, and a clamp 60 mV below V(D) still sourced a fifth of m Iref there and lowered the limit by 20 %. Even at 200 mV the clamp leaked about 0.4 % of m Iref and lowered the limit at tt from 18.73 mA to 18.65 mA, so MLE opens the clamp once the loop is active. A pull-down of about 1 mA (MDD over MPD) is gated by a follower of the comparison node that sits near COM at the trip point, so it acts only while the node is far above it, and MDD stops it a diode above COM.

AR drives MR's gate, which has 3.2 pF to COM (40 um by 40 um) as its dominant pole. Without it the reference loop oscillated near 1 MHz.

Matched fingers are drawn as nf of one device and not as m copies. The kit draws one threshold offset per instance, so m copies share it, and a mismatch run would show the offset of a single finger. In 40 seeds of the step bench at tt_3v0, run with ``skims.ngspice`` outside the sign-off on an earlier sizing, m copies gave a sigma of 3.2 % (A to B) and 4.2 % (B to A). The same seeds with nf gave 2.6 % and 3.2 %, against 2.9 % predicted. The power stage keeps its m copies, because its layout draws each finger as a device of its own.

What the sizing chooses
-----------------------

N is the power stage's main fingers over its sense fingers. The nominal limit is 18.75 mA at tt with SET at 0.80 V and Iref near 5 uA. The other corner errors together must stay within ±1.5 %, split before sizing as 0.4 % for the sense ratio, 0.6 % for the spread of the copy and mirror errors over the corners, and 0.25 % each for the comparison and for AR. The sigma of the limit at tt_3v0 must stay under 4 %, split as 2.4 % for the sense amplifier, 1.2 % for the copy, 1.0 % for the comparison, 0.9 % for the reference mirror, 0.5 % for the sense finger and 0.4 % each for AR and Rset.

The choices run in this order.

#. m and the pass finger. Over fractions below 1 with up to 8 diode fingers, and pass fingers of 1 to 8 um at L = 4 um, the smallest m is taken whose copy meets its mismatch share and whose copy error moves by less than 0.6 % over the corners. k is then the sense current at the nominal limit over m Iref, rounded. Narrow pfets are refused by the second test, because the kit's 1 um pfet at ff has a copy error of -9 % to -11 % at L = 4 um, against -1.5 % for the 8 um table.
#. The comparison unit (L = 8 um) and the reference mirror (L = 8 um), each the narrowest that meets its share. The mirror must also leave MR at least 30 mV between its diode and Rset with SET at the setting for 25 mA (1.23 V at ss_cold), so that the reference stays linear to the top of the sweep (fourth review, finding 18). AR drives MR into triode there, so a few tens of mV are enough.
#. The sense amplifier and AR, each the smallest input pair (L = 8 um) with loads and mirrors (L = 16 um) whose offset meets its share, and whose input pair, with its gates at COM, sits above its load diodes at every corner. AR's pfet mirror is kept at least 8 um wide, so that its output reaches MR's gate at ss_hot.
#. Rset, whose length centres the limit at 18.75 mA at tt. Its resistance at each corner comes from two lengths of each resistor in ngspice, because the combined models give 2083 Ohm/sq at tt (the plan's 2000 Ohm/sq was 4 % low) and ±15 % at the resistor corners.
#. The zero of the compensation, from the regulating device at 6.6 V and 20 mA at each corner. The tables give its gm and ro (about 80 Ohm, higher than the plan's 32 Ohm to 53 Ohm), and so the gate-to-current gain into 50 Ohm, G0 = gm ro / (ro + 50 Ohm). The zero's nfet is read at VGS = VDDG less V(D) and interpolated in length between the tables. The proportional gain of the loop is K = R G0 / ((N + 1) k), and the longest zero (2 um to 8 um in 0.5 um steps) whose K stays at or below 1.8 at every corner is taken. The bound comes from the ``loop`` bench with the extracted power stage at ss_cold, which gave 0.1 degrees of phase margin into 50 Ohm with a 6 um zero, 12.6 degrees with 5 um and 26.7 degrees with 4 um. The capacitor is set at 110 um square (cap_mim_m3_1, 2.0 fF/um2 at nominal from the kit's parameters), because 70 um and 140 um squares each left the 10 mH step's band at some corner in prototype runs. The sizing reports, but does not bound, the integral time R C and the 10 mH loop's damping, (1 + K) / (2 sqrt(K tau / (R C))) with tau = 10 mH / (ro + 50 Ohm), because in those runs the damping did not sort the passing sizes from the failing ones.
#. The preset replica, the width at L = 0.5 um whose diode voltage on two bias units is closest, at the worst corner, to the regulating gate at the limit with 8 V across the switch into 50 Ohm.

The limit at a corner is predicted as (N + 1) k m Iref (1 + mirror error) / (1 + copy error), times the sense amplifier's and the error amplifier's systematic offset terms, with Iref moved by AR's systematic offset. Each drain-voltage error is read from the tables at the operating point. The copy error compares the copy at VDDG less V(D) with the pass device at VDDG, and the mirror error compares MR2 at VDDG less V(D) with the diode MR1. Each amplifier's systematic offset comes from the unequal drain voltages of its three mirrors, with its output at the voltage it must drive (the pass device's gate, the regulating gate, or MR's gate). MR's gate is read from a table whose body sits at the source, so AR's term leaves out MR's body effect. The sense ratio term holds the sense amplifier's offset only. The Kelvin lines' IR drop exists only after extraction, where the ``stage`` bench's ratio rows hold it, so it is not in the schematic's prediction. The mean of the copy and mirror errors at tt is folded into the limit through Rset's length, and only their spread over the corners counts against the share. The sigma of the limit is the root sum of squares of each matched group's (gm/ID) sigma(VT) from the Pelgrom fit, of each amplifier's input-referred offset over the sensed drop or over VSET, and of the kit's resistor mismatch (sw_mm of res_xhigh_po). The kit gives these devices no current-factor mismatch, and the fitted A_beta is not used.

When a share cannot be met, or a corner's limit leaves the window from the specification's 16 mA floor to the lower of its 24 mA ceiling and the plan's 22.5 mA settling ceiling, the command names the term and the corner, and writes nothing.

The sized design
----------------

``python -m skims size`` chose N = 100, k = 52, m = 5/7 (MD 7 fingers and each comparison device 5, of W 1 um and L 8 um), so (N + 1) k m = 3751.4. Rset is res_xhigh_po_1p41, 110.425 um long (163.2 kOhm at tt). The pass device has 52 fingers of W 4 um and L 4 um. The reference mirror is W 8 um, L 8 um. The sense amplifiers have a 56/8 um input pair with 16/16 um loads and a 2/16 um pfet mirror. AR has an 8/8 um pair with 4/16 um loads and an 8/16 um mirror. The zero's nfet is 0.42/4 um, the compensation capacitor 110 um square (24 pF), and the preset replica 1.25/0.5 um on two bias units.

Prediction against simulation
-----------------------------

The limits below are from ``signoff run signoff/limiter.toml`` on the schematic with res_xhigh_po flat over temperature, as ngspice runs the kit's card (``build/signoff/limiter/spec/values.csv``), and the comparison is ``python -m skims predictions``. The design is symmetric, so both directions gave the same figure at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 14

   * - Corner
     - Predicted (mA)
     - Step bench (mA)
     - Difference
   * - tt
     - 18.75
     - 18.73
     - -0.13 %
   * - tt_3v0
     - 18.70
     - 18.67
     - -0.16 %
   * - ss_hot
     - 16.26
     - 16.19
     - -0.43 %
   * - ss_cold
     - 16.28
     - 16.17
     - -0.67 %
   * - ff_hot
     - 22.04
     - 22.08
     - +0.19 %
   * - ff_cold
     - 22.08
     - 22.14
     - +0.26 %

At tt and tt_3v0 the check holds the difference within 0.3 %, because a sizing without the N + 1 term would be 1 % low there. The predicted sigma at tt_3v0 is 2.94 % of the limit (0.547 mA at the samples' mean). Over the 40 samples the sign-off run measured 0.487 mA from A to B (-10.9 %), and ``python -m skims predictions`` computed 0.621 mA from B to A (+13.8 %). The sampling error of a sigma from 40 samples is about 11 %, and both misses stand in ``signoff/pending`` as ``skims:predictions``. The limits over the 40 samples ran from 17.56 mA to 19.59 mA (A to B) and 16.86 mA to 19.77 mA (B to A). On the first sizing, whose reference mirror was W 2 um, 160 more seeds (1001 to 1160) of a DC operating point of the regulated limiter at tt_3v0, run with ``skims.ngspice`` outside the sign-off, gave 3.21 % (A to B) and 3.19 % (B to A), against 2.92 % predicted for that sizing (9 % low).

The margin to the 16 mA floor is 1.1 % at ss_cold. The comparison term, which the sizing predicts near zero, measured -0.23 % (ss_cold) to +0.21 % (ff_cold) in a DC run of the regulated limiter on the first sizing, probably because the error amplifier's output stage is near triode at the regulated gate voltage.

The reference bench runs the ``reference``, ``comparison`` and ``sense_copy`` cells alone. It measured a mirror error, I(MD) Rset/VSET - 1, of +0.13 % to +0.67 % over the corners, against +0.70 % predicted at tt, and a copy error of -1.66 % to -1.39 %, against -1.53 %. Each is held within 0.6 % of its prediction by an internal row.

Release through SET
-------------------

Tied to VDDG, SET must switch the limit off, because the reference alone only lets the limit rise 1.3 to 2 times once MR runs out of headroom (second review, case 1). ``set_release`` watches SET with a pfet whose gate is SET and whose source is VDDG, against a long nfet (0.42/16 um) whose gate is also SET. In the linear range the pfet is hard on and the nfet nearly off, so NR sits at VDDG and the detector draws only the nfet's leakage (4 nA at tt, 25 nA at ff_hot). As SET rises, the pfet's overdrive falls and the nfet's rises, until NR drops and REL goes high. REL then switches off three of the pfet's four fingers, so SET must fall about a tenth of a volt further before the limit returns. While REL is high, two pfets pull the gates of both sense pass devices to VDDG. No sense current then reaches either comparison node, so neither error amplifier nor take-over pull-down acts, and both gates stay at VDDG. Stopping the sense paths takes two devices, while disabling each error amplifier's pull-downs would need a switch in its output stage and another in the take-over path of each regulator.

The trip point follows the pfet threshold, and so does the end of the reference's linear range, because MR1 is the same kind of pfet. The sizing finds the end of the linear range as the setting where MR is left 30 mV between its diode and Rset, and the release where four detector fingers and the sink carry the same current with NR at mid-supply. It takes the narrowest detector pfet (L 1 um, 1 um to 16 um wide) that releases at least 0.4 V above that setting with at least 40 mV of hysteresis at every corner, which is 1 um.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 18

   * - Corner
     - Linear range ends (V)
     - Release (V)
     - Return (V)
     - VDDG less release (V)
   * - tt
     - 1.50
     - 2.24
     - 2.11
     - 1.06
   * - tt_3v0
     - 1.26
     - 1.97
     - 1.86
     - 1.03
   * - ss_hot
     - 1.31
     - 2.10
     - 1.97
     - 0.90
   * - ss_cold
     - 1.24
     - 1.83
     - 1.73
     - 1.17
   * - ff_hot
     - 1.50
     - 2.45
     - 2.29
     - 0.85
   * - ff_cold
     - 1.47
     - 2.17
     - 2.04
     - 1.13

These are the sizing's figures in ``design/limiter.json``. The ``sweep`` bench measures the knee, the release and the return on the schematic, and ``internal_release_above_knee_mv`` holds the release at least 100 mV above the knee at every corner.

Quiescent current
-----------------

With the switch on and no load current, every current drawn from VDDG is set by a bias unit (the ``bias`` cell's current, res_xhigh_po from VDDG into an nfet diode), by Iref, or by an offset. The sizing sums them at each corner from the tables and the bias cell's solution, as below, and refuses a design whose total passes the specification's 100 uA at a corner, or whose worst of 40 mismatch samples at tt_3v0 does.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Term
     - Current
   * - bias
     - the bias cell's two branches, 2 Ib
   * - sense amplifiers
     - each tail (one unit) and its two output branches, 2 Ib each with the pair balanced
   * - reference amplifier
     - AR, 2 Ib
   * - error amplifiers
     - each tail (two units) and MP1's and MM2's branches, which carry four times the tail between them however the pair splits it, 10 Ib each
   * - reference
     - MR1 and MR2, Iref and its mirrored copy into MD
   * - preset
     - the replica's two units, the clamp chain's long pfet, and MR3's copy of Iref into DR
   * - comparison clamps
     - each idle clamp supplies its comparison device, m times I(MD)
   * - sense offset
     - each sense amplifier holds its node at COM plus its systematic offset, so the pass device sources that offset over the sense and main fingers in series (about 290 Ohm at tt), with its three copies on top. A negative offset draws nothing, because the path can only source
   * - release detector
     - the long nfet's leakage with SET at 0.80 V

The worst of 40 samples is the 40/41 quantile of 20,000 draws of both sense amplifiers' offsets (the sizing's offset sigma, 1.24 mV at tt_3v0, about the systematic offset), added to every other term at tt_3v0. The spread of the bias unit itself is left out.

The sign-off run of this change on the schematic (``build/signoff/limiter/spec/values.csv``), with res_xhigh_po flat over temperature, as ngspice runs the kit's card, and with the schematic power stage, whose Ron leaves out the drawn stage's metal, against the sizing, with ``python -m skims predictions`` holding each within 10 %:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 14 16 16

   * - Corner
     - Iq predicted (uA)
     - Iq bench (uA)
     - Difference
     - Ron predicted (Ohm)
     - Ron bench (Ohm)
   * - tt
     - 80.5
     - 80.8
     - +0.4 %
     - 5.25
     - 5.26
   * - tt_3v0
     - 73.4
     - 73.2
     - -0.2 %
     - 5.60
     - 5.61
   * - ss_hot
     - 66.1
     - 66.0
     - -0.2 %
     - 7.95
     - 7.96
   * - ss_cold
     - 62.6
     - 62.5
     - -0.1 %
     - 4.65
     - 4.66
   * - ff_hot
     - 98.6
     - 99.98
     - +1.4 %
     - 6.76
     - 6.76
   * - ff_cold
     - 93.0
     - 93.2
     - +0.1 %
     - 4.05
     - 4.06

Over 40 samples at tt_3v0 the bench gave 66.9 uA to 87.5 uA (sigma 4.5 uA) against a predicted worst of 86.0 uA. At ff_hot the terms compare as below with the branch currents of the quiescent bench's operating point, summed device by device by ``doc/review/quiescent_branches.sp`` (``bash doc/review/run.sh quiescent_branches``), which includes the ff and res low files as the sign-off's ff_hot corner does and gives the bench's 99.98 uA. The take-over followers' 0.19 uA has no term of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Term at ff_hot
     - Predicted (uA)
     - Simulated (uA)
   * - bias
     - 4.40
     - 4.42
   * - sense amplifiers
     - 8.81
     - 9.02
   * - reference amplifier
     - 4.40
     - 4.45
   * - error amplifiers
     - 44.03
     - 44.33
   * - reference (MR1, MR2)
     - 11.59
     - 11.58
   * - preset (with MR3)
     - 10.24
     - 10.43
   * - comparison clamps
     - 8.30
     - 8.13
   * - sense offset
     - 6.80
     - 7.39
   * - release detector
     - 0.03
     - 0.03

The error amplifiers take 44 uA of the 98.6 uA predicted at ff_hot, against 10 uA each in the plan's budget, because MM1 carries four times its side's current into MP1 only to be mirrored 1:1. Taking the gain of 4 in the pfet mirror instead (MM1 one finger, MP2 four fingers of MP1) keeps the output stage's currents and cut the block's draw at ff_hot with typical res from 85.4 uA to 63.2 uA (ninth review, ``doc/review/quiescent_terms_before.sp`` and ``quiescent_terms.sp``). It also moved the slowest of the 40 mismatch samples of the 10 mH step (sample 3, A to B) from 19.84 us to 20.87 us (``doc/review/ea_split_sample3.sp`` and ``ea_split_sample3_before.sp``, which rerun that sample's seed). That sample enters the 5 % band 0.16 us before the 20 us row, with its current still 5 % high and falling slowly, and the split moved it across. The split waits for the loop's redesign, and the quiescent row holds with 0.03 uA to spare at ff_hot meanwhile (``skims:review:quiescent_control``).

Dynamics
--------

The loop is an integrator at the comparison node with a zero from the nfet in series with the Miller capacitor. Its gain from the gate to the load current falls with the load's own pole at (ro + 50 Ohm) / 10 mH, about 2 kHz, so with 10 mH the loop is a lightly damped second-order system whose damping rises only with the proportional gain K. The plan asked for about 300 V/A of proportional gain, which is K near 30. Into 50 Ohm the loop gain stays flat at K above the zero and crosses over near 1 MHz, where the sense path and the error amplifier add their phase, so K is held at 1.1 to 1.65 over the corners (about 11 V/A to 25 V/A) and the 10 mH step leans on the preset. The capacitor holds the gate's regulated level before the loop takes over, and the load then brings the current to the limit at the rate the inductor allows. The loop only has to stop it there.

The table gives the predictions in ``design/limiter.json`` beside the sign-off run on the schematic. The resistive figure is a rough estimate, the time the comparison current takes to recharge the compensation from COM to the regulated gate, because the resistive step ends with the gate pulled to COM after the peak. The 10 mH figure is the closed form of the unregulated load current entering the band below the predicted limit, with the on resistance from the tables. The resistive estimate came out 1.0 to 3.1 times the simulated figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - K
     - Damping
     - ``settle`` predicted (us)
     - ``settle`` simulated (us)
     - ``settle_l`` predicted (us)
     - ``settle_l`` simulated (us)
     - Preset error (mV)
   * - tt
     - 1.21
     - 0.151
     - 6.2
     - 2.22
     - 12.08
     - 12.06
     - +18
   * - tt_3v0
     - 1.54
     - 0.174
     - 6.2
     - 3.09
     - 12.09
     - 12.17
     - +8
   * - ss_hot
     - 1.65
     - 0.227
     - 7.5
     - 4.53
     - 9.34
     - 16.60
     - +12
   * - ss_cold
     - 1.57
     - 0.168
     - 8.7
     - 2.83
     - 8.62
     - 11.24
     - +30
   * - ff_hot
     - 1.25
     - 0.165
     - 4.1
     - 4.00
     - 16.96
     - 16.73
     - -23
   * - ff_cold
     - 1.12
     - 0.116
     - 4.7
     - 2.04
     - 16.34
     - 16.56
     - +7

With 10 mH the current enters its band as the load allows and the loop holds it there, so ``settle_l`` follows its prediction within 0.3 us at tt, tt_3v0 and the ff corners. At ss_hot and ss_cold the current overshoots by up to 5 % at take-over, so it enters the band for the last time 7.3 us and 2.6 us later than predicted. Over 40 samples at tt_3v0, ``settle`` ran from 2.16 us to 4.17 us and ``settle_l`` from 10.68 us to 19.82 us. The slowest sample overshot by 5.0 % at take-over and entered the band for the last time at 19.82 us, so the 10 mH row has only 0.2 us of margin over these 40 samples. This is on the schematic power stage. With the extracted power stage the overshoot at take-over leaves the band, and the step settles after 20 us at tt. The highest voltage of A or B was 8.00 V in the resistive step and 8.16 V with 10 mH, against the 10.5 V rating. ``ga_above_mv`` shows the gates at most 132 mV above VDDG (ss_hot), against 0.62 V before the preset.

The ``loop`` bench breaks each loop at the gate of the power stage, whose extracted view it uses because the power stage is laid out. The phase margins are below the 45 degrees of the ``internal_pm_*`` rows at several corners, as the table shows. Into 50 Ohm the loop crosses over at 0.7 MHz to 1.1 MHz, where the sense path and the error amplifier add their phase, and with 10 mH it crosses at 14 kHz to 18 kHz with the zero well above. A 6 um zero gave 0.1 degrees into 50 Ohm at ss_cold and 7 degrees with 10 mH at ff_cold, and the 4 um zero trades the one for the other. Both stand open in ``signoff/pending``. The table gives the A to B loop from the ``make test`` run after the power stage's metal was widened (``doc/power_stage.rst``), which moved each margin up by 0.2 to 1.3 degrees, and B to A lies within 0.6 degrees of it. The step benches settle all the same, because the preset leaves the loop little to correct and the ringing stays inside the 5 % band.

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 Ohm (deg)
     - 50 Ohm and 10 mH (deg)
   * - tt
     - 67.0
     - 12.9
   * - tt_3v0
     - 41.2
     - 18.8
   * - ss_hot
     - 30.8
     - 31.0
   * - ss_cold
     - 30.4
     - 21.8
   * - ff_hot
     - 70.5
     - 13.9
   * - ff_cold
     - 79.8
     - 3.6

The peak of the resistive step is still 6.3 to 8.9 times the limit, against the stretch row's 3. The current reaches 140 mA within the 100 ns ramp of the source, before the sense amplifier has moved its pass device, so the pull-down can only end the peak after about 0.4 us. After the peak the gate falls to about 0.3 V and the current to zero for about 2 us (``low_ab_ma``), while the integrator recovers.

When the current falls below 80 % of the limit (four of the comparison unit's fingers against five), the release detector clears T after about 5 us, the time MTS takes to discharge CT, so the loop goes idle and its capacitor is preset again before the next overload. The delay rides out the dip after the peak of a resistive step. Without it, a second 10 mH step 12 us after the source fell back to 0.5 V found the loop half released, rang and drove A to 10.9 V at tt (fifth review, finding 21).

One run of each bench at tt, rerun alone with ``ngspice -b`` from the sign-off run's own decks on an otherwise idle machine, took 19.5 s of wall time for ``step`` (both directions over 126 us each), 17.8 s for ``step_l`` and 104 s for ``loop``, whose four cases each solve two AC sweeps of the extracted power stage. Model loading is included. The whole ``signoff run`` took 9.4 min of wall time and 62 min of CPU on 8 cores.

Loop over the operating space
-----------------------------

MA does not always regulate in saturation. A load just above its demand leaves a few hundred mV across the switch, and MA then works in triode, where its gm falls and its output resistance drops to a few tens of Ohm. The sizing therefore predicts the loop at three drain-source voltages of MA, each at the corner's own predicted limit: 0.2 V (deep triode), 0.35 V (near the knee) and 7 V (saturation, where the step benches regulate). Each point is taken into 50 Ohm and into 50 Ohm with 10 mH. The source that puts a point's VDS across MA is the limit times 50 Ohm, plus VDS, plus the sensed drop. ``python -m skims size`` writes the figures into ``design/limiter.json`` under each corner's ``loop_space`` and prints one line for each corner and point.

The loop gain at MA's gate is the product of the three parts below. It is evaluated on 200 points a decade from 1 Hz to 1 GHz, and the crossover and margin are taken at the crossing with the least margin, interpolated between points as the ``loop`` bench does.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Part
     - Small-signal model
   * - Plant
     - gm / (1 + gds (50 Ohm + rs + sL)), with gm and gds of MA's N fingers from the tables at the point, and rs the sensed drop over the limit. With 10 mH the load's pole sits at (1 / gds + 50 Ohm + rs) / (2 pi L). Into 50 Ohm there is no load pole, and the file leaves the figure out.
   * - Sense chain
     - AB's gm, its output conductance and the poles of its diode and pfet mirror nodes, driving the gates of MP and its three copies. MP's gm feeds the sensed node, whose resistance is N + 1 times rs and whose capacitance is AB's input. The closed sense loop copies 1 / ((N + 1) k) of the load current into C.
   * - Controller
     - E's gm (four times its pair's), output conductance and internal poles. CC from the kit's MiM density in series with the compensation branch. At C, the output conductance of MCA and MK and E's input capacitance. At the gate, E's output conductance and MA's Cgg, plus its Cgd times the plant's gain from gate to drain.

Two of these parts come from a run at each corner and not from the tables. The tables hold the body at the source, but MZ and MW sit at V(D), about 1.2 V above their body at COM. The compensation branch (MZ, MW and the transmission gate at the point's gate voltage) therefore measures 1.5 to 2.2 times the resistance that ``zero_resistance`` gives the zero, 116.7 kOhm against 70.9 kOhm at tt and 7 V. The proportional gain K of the table under "Dynamics" is then 2.0 at tt, not 1.21. Its bound of 1.8 was set from loop bench runs on the same reading, so the choice of the zero stands, but K is not the loop's own gain. The tables' cgg also leaves out the overlap capacitance, which is most of a 0.5 um gate's. In an AC run one finger of MA at 7 V and tt has 11.3 fF of Cgg, against 6.5 fF in the tables, and 2.3 fF of Cgd (4.2 fF at 0.35 V). The gain from gate to drain is about 5 into 50 Ohm, so MA loads E with 2.3 pF at 7 V and tt. GA of the schematic's loop deck at tt drew 2.35 pF at 100 kHz in an AC run with an ammeter at the gate, outside the sign-off. The run (``loop_parts_CORNER`` under ``build/sizing/runs``) holds each device at its bias and is part of ``python -m skims size``.

The tables give the sizing's figures from ``design/limiter.json``.

.. list-table:: VDS 0.2 V
   :header-rows: 1

   * - Corner
     - Gain (mA/V)
     - 50 Ohm crossover (kHz)
     - 50 Ohm margin (deg)
     - 10 mH load pole (kHz)
     - 10 mH crossover (kHz)
     - 10 mH margin (deg)
   * - tt
     - 9.5
     - 12.0
     - 98.6
     - 1.09
     - 3.51
     - 19.8
   * - tt_3v0
     - 9.5
     - 12.3
     - 103.5
     - 1.09
     - 3.52
     - 21.3
   * - ss_hot
     - 5.9
     - 6.86
     - 103.4
     - 1.12
     - 2.62
     - 28.4
   * - ss_cold
     - 17.1
     - 22.2
     - 115.9
     - 1.20
     - 4.72
     - 20.5
   * - ff_hot
     - 4.6
     - 6.39
     - 95.0
     - 1.03
     - 2.46
     - 24.7
   * - ff_cold
     - 13.4
     - 19.0
     - 96.9
     - 1.07
     - 4.42
     - 15.3

.. list-table:: VDS 0.35 V
   :header-rows: 1

   * - Corner
     - Gain (mA/V)
     - 50 Ohm crossover (kHz)
     - 50 Ohm margin (deg)
     - 10 mH load pole (kHz)
     - 10 mH crossover (kHz)
     - 10 mH margin (deg)
   * - tt
     - 31.4
     - 49.8
     - 118.5
     - 1.67
     - 8.02
     - 17.5
   * - tt_3v0
     - 31.4
     - 85.7
     - 134.9
     - 1.68
     - 8.07
     - 20.7
   * - ss_hot
     - 20.6
     - 50.6
     - 140.4
     - 1.64
     - 6.11
     - 27.0
   * - ss_cold
     - 44.5
     - 284.9
     - 112.8
     - 2.06
     - 10.2
     - 24.3
   * - ff_hot
     - 17.4
     - 26.6
     - 109.1
     - 1.35
     - 5.67
     - 17.8
   * - ff_cold
     - 42.0
     - 68.7
     - 111.0
     - 1.65
     - 9.77
     - 13.1

.. list-table:: VDS 7 V
   :header-rows: 1

   * - Corner
     - Gain (mA/V)
     - 50 Ohm crossover (kHz)
     - 50 Ohm margin (deg)
     - 10 mH load pole (kHz)
     - 10 mH crossover (kHz)
     - 10 mH margin (deg)
   * - tt
     - 99.8
     - 583
     - 78.8
     - 2.12
     - 16.4
     - 18.4
   * - tt_3v0
     - 99.7
     - 783
     - 58.1
     - 2.13
     - 16.7
     - 24.5
   * - ss_hot
     - 70.4
     - 692
     - 52.0
     - 2.38
     - 14.5
     - 34.7
   * - ss_cold
     - 123.0
     - 882
     - 52.2
     - 2.28
     - 18.6
     - 28.4
   * - ff_hot
     - 76.8
     - 605
     - 78.5
     - 1.98
     - 14.7
     - 18.6
   * - ff_cold
     - 137.3
     - 639
     - 84.1
     - 1.89
     - 19.1
     - 12.1

In triode the gain falls to 4.6 mA/V to 17 mA/V at 0.2 V, and into 50 Ohm the loop crosses below the zero, where it behaves as an integrator with 95 to 116 degrees of margin. At 0.35 V and ss_cold the gain (44.5 mA/V) and the branch (172.5 kOhm) lift the proportional gain above one, so the loop crosses at 285 kHz on its flat part. With 10 mH the margin is 12 to 35 degrees at every point, lowest at ff_cold, and the crossover falls with the gain, from 14 kHz to 19 kHz at 7 V to 2.5 kHz to 4.7 kHz at 0.2 V.

The loop bench's triode case
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``loop`` bench has a fifth case, ``t_ab``, A to B into 50 Ohm with 0.35 V across MA. The deck sets its source from the 8 V case's own operating point, the limit times 50 Ohm plus 0.35 V plus V(COM), so that no corner needs a level of its own, and it prints the VDS it reached (``vds_t_ab_v``). The gates start from 1.25 V, near the triode gate at every corner, instead of 0.9 V. Every case now sweeps 1 kHz to 10 MHz at 50 points a decade instead of 1 Hz to 1 GHz. The points that remain are the same, so the four older cases print the same figures as before. Every crossing lies between 14 kHz and 1.02 MHz. In full sweeps of all five cases at the six corners on the schematic, outside the sign-off, the loop gain stayed above 23 from 1 Hz to 1 kHz and below 0.08 from 4 MHz to 1 GHz. Each case crossed unity once at all six corners, before and after the change, with the schematic power stage and with the extracted one.

The figures below come from two runs of this change. The schematic power stage is ``signoff sim signoff/limiter.toml loop --schematic`` (``build/signoff/limiter.sim.loop``). The extracted power stage is the sign-off run's own loop decks (``build/signoff/limiter/spec/loop``) with this change's bench, rerun alone with ``ngspice -b`` outside the sign-off, because the last sign-off run predates the case. The extracted stage's limit is 0.7 % to 1.2 % higher near 0.34 V than at 8 V, so its triode case lands 6 mV to 14 mV below 0.35 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Limit (mA)
     - Gate (V)
     - VDS (V)
     - Crossover (kHz)
     - Margin (deg)
   * - tt
     - 18.73 / 18.94
     - 1.244 / 1.254
     - 0.350 / 0.340
     - 50.5 / 43.3
     - 118.1 / 116.2
   * - tt_3v0
     - 18.67 / 18.86
     - 1.243 / 1.252
     - 0.350 / 0.341
     - 87.7 / 63.3
     - 134.1 / 132.6
   * - ss_hot
     - 16.19 / 16.31
     - 1.271 / 1.280
     - 0.350 / 0.344
     - 51.7 / 37.5
     - 140.4 / 136.6
   * - ss_cold
     - 16.17 / 16.37
     - 1.270 / 1.276
     - 0.350 / 0.340
     - 263 / 256
     - 111.9 / 116.5
   * - ff_hot
     - 22.08 / 22.27
     - 1.264 / 1.280
     - 0.350 / 0.342
     - 26.7 / 22.9
     - 109.2 / 107.1
   * - ff_cold
     - 22.14 / 22.45
     - 1.220 / 1.230
     - 0.350 / 0.336
     - 69.3 / 59.6
     - 110.2 / 109.2

Each cell gives the schematic power stage first and the extracted one second.

One run of the bench at tt with the extracted power stage, rerun from the sign-off run's deck with ``ngspice -b`` on one core while other work used the machine, took 333 s before the change (four cases from 1 Hz to 1 GHz) and 308 s to 318 s after it (five cases from 1 kHz to 10 MHz). The four cases alone on the narrower sweep took 288 s, so the sweep saves about 45 s (14 %) and the triode case costs 20 s to 30 s. Most of each case's time goes to operating points, because each AC analysis solves its own again. On the schematic power stage the decks of ``signoff sim signoff/limiter.toml loop --schematic``, rerun the same way, took 79 s for the six corners on one core before the change and 93 s after it, because there the operating points and model loading outweigh the sweeps.

Prediction against the loop bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m skims predictions`` holds the bench's triode case to the predicted point within 50 mV of its VDS, and the 8 V case into 50 Ohm (``pm_ab_deg``, ``crossover_ab_khz``, about 7 V across MA) to the 7 V point, at every corner. The crossover must lie within a factor of 1.4 and the margin within 15 degrees, so that a factor of 2 in gain (1.4 to 2 times in crossover) or a missing pole (30 degrees or more) fails. The check reads these figures from the bench's runs beside the values file, and its misses are printed and listed as the check's others are.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.35 V crossover, bench over predicted
     - 0.35 V margin, bench less predicted (deg)
     - 7 V crossover, bench over predicted
     - 7 V margin, bench less predicted (deg)
   * - tt
     - 1.01 / 0.87
     - -0.4 / -2.3
     - 0.99 / 1.12
     - -5.0 / -11.8
   * - tt_3v0
     - 1.02 / 0.74
     - -0.8 / -2.3
     - 1.01 / 1.12
     - -8.9 / -16.9 (miss)
   * - ss_hot
     - 1.02 / 0.74
     - 0.0 / -3.8
     - 1.08 / 1.16
     - -14.3 / -21.2 (miss)
   * - ss_cold
     - 0.92 / 0.90
     - -0.9 / +3.7
     - 1.00 / 1.15
     - -9.5 / -21.8 (miss)
   * - ff_hot
     - 1.00 / 0.86
     - +0.1 / -2.0
     - 0.99 / 1.07
     - -3.9 / -7.9
   * - ff_cold
     - 1.01 / 0.87
     - -0.8 / -1.8
     - 0.88 / 1.02
     - +0.4 / -4.4

Against the schematic power stage every comparison holds. Against the extracted stage, which the sign-off runs, the margin at 7 V misses by 16.9 degrees at tt_3v0, 21.2 degrees at ss_hot and 21.8 degrees at ss_cold. The ``make test`` run of this change printed the same figures in ``python -m skims predictions``, and the three misses stand in ``signoff/pending`` under ``skims:predictions``. The model holds no extraction, and the extracted stage raises the crossover at 7 V by 7 % to 15 % and lowers the margin by 4 to 12 degrees. The rest of the gap at 7 V, up to 14 degrees on the schematic, is phase near 1 MHz that the model leaves out. In AC runs of the schematic's loop decks at 7 V with an ammeter in MK's drain, outside the sign-off, the sense chain lagged 2 to 12 degrees more than the model between 0.5 MHz and 1 MHz. The controller's transimpedance, as far as those runs separate it, stayed within 4 degrees of the model up to 0.7 MHz and fell 5 to 12 degrees behind it at 1 MHz. Where that phase comes from was not traced. With 10 mH the model agrees with the schematic stage within 3 % in crossover and 1 degree in margin at every corner, and the check does not compare it.
