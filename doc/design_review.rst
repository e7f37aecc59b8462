Design review
=============

This table keeps the faults found in the limiter plan before design work started. Each row gives the case that breaks the plan with its numbers, how severe it is, what we changed (or why nothing was changed), and the bench row or run that covers it. Coverage marked (planned) does not exist yet. At this step the ``power_stage`` cell is built and signed off, the limiter is sized and drawn as a schematic with its compensation, preset and take-over, and the ``stage``, ``step``, ``step_l``, ``loop``, ``reference``, ``ron``, ``quiescent``, ``sweep`` and ``coss`` benches run. The ``uvlo`` bench and cell and the limiter's layout are still to come. The limits quoted are the specification's.

First review of the plan
------------------------

The plan was given to reviewers who had no part in it, together with the requirements and the specification. They worked ordinary operation, limits and mode changes, and the budgets, using small ngspice runs with behavioural amplifiers and real MA and MB devices. The findings are those of "Design review of the plan", restated here.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one gate shared by MA and MB, the sensed device drops 0.30 V to 0.49 V at the limit. At ff, 125 C and 23.5 mA, B sits 0.49 V below COM, so the drain junction of MB conducts 1.6 mA that the sense device never sees, and the limit reads 25.1 mA.
     - high
     - Separate gates GA and GB, with one loop per direction that pulls down only the device that saturates. The sensed device keeps VDDG on its gate and drops 53 mV to 93 mV at 22 mA with 800 um. An n-well collector ring on VDDG surrounds the power array.
     - ``power_stage`` cell (built). ``stage`` bench, ``internal_ron_ab_ohm`` and ``internal_ron_ba_ohm`` after extraction (built). ``step`` bench, dip of A or B below COM at every corner, held by ``internal_dip_mv`` on the schematic (built). Limit rows after extraction (planned).
   * - 2
     - With 10 mH the current can only rise as the load allows. At ff_hot with Rset 15 % low, a nominal of 20 mA becomes 23.5 mA, and even a perfect loop enters the 5 % band at 20.0 us. Any limit above 22.2 mA to 23.1 mA (depending on Ron) passes the limit rows and fails settling.
     - high
     - The highest limit at any corner or sample is budgeted at 22.5 mA, with the nominal near 19.2 mA and about ±3 % left for everything except Rset. The sizing checks entry into the band by 18 us at every corner. Case 3 of the second review shows that this budget does not close.
     - Sizing prediction of ``settle_l`` at every corner, held by the sizing at 18 us (built). ``step_l`` bench, ``settle_l`` and ``limit_l`` rows at six corners and 40 samples on the schematic (built), after extraction (planned).
   * - 3
     - With 10 mH the loop rings. MA at 6.6 V has only 32 Ohm to 53 Ohm of output resistance (impact ionisation), so the load puts a pole near 1.5 kHz inside the loop. An integrating loop rang with a 54 us period and was still 0.1 mA off after 336 us. The loop gain also scales with ro/(ro + RL), so it is not independent of the load.
     - high
     - Each loop gets a zero from cap_mim_m3_1 in series with a resistor, sized with ro at 6.6 V and 20 mA at every corner (about 300 V/A of proportional gain). The comparison node is clamped just below its trip point, and each error amplifier has a 1 mA pull-down that acts only during take-over. As built, the proportional gain is held at 1.1 to 1.65 (about 11 V/A to 25 V/A), because more left the loop into 50 Ohm without phase margin on the transistor-level sense path, and the capacitor preset of finding 11 carries the 10 mH step instead.
     - ``step_l`` bench at six corners and 40 samples on the schematic (built), the settling rows after extraction (planned). ``loop`` bench with ``internal_pm_l_ab_deg`` and ``internal_pm_l_ba_deg`` (built, open below 45 degrees).
   * - 4
     - The pass device has its drain at COM and its 1/k copy about 0.9 V higher. The copy is 14 % to 19 % strong at L 0.5 um, 3 % at 1 um, and 7 % to 12 % at ff, 125 C for 2 um, which puts ff_hot at 24.6 mA to 25.4 mA.
     - high
     - The pass device and its copies are cascoded or at least 4 um long. The sizing predicts the copy error at each corner, and only its corner-independent part may be folded into k.
     - ``python -m skims size`` predicts the copy error at each corner and refuses a copy whose error moves more than its share, and ``python -m skims predictions`` compares each corner's predicted limit with the ``step`` bench (built, on the schematic).
   * - 5
     - A ramp from 3.3 V to 2.3 V can miss a threshold moved by the 15 % divider fault, and a missing crossing voided the run instead of failing the row. The direction of the move was not fixed either.
     - medium
     - The ramp runs from 3.6 V to 1.8 V and back. The fault raises the tap ratio by 15 %, which puts the falling threshold near 2.3 V, inside the ramp.
     - ``uvlo_divider_moved`` fault, which must fail ``uvlo_fall_v`` with ``fall_v`` printed (planned).
   * - 6
     - Targets of 2.70 V falling and 2.85 V rising left 100 mV below the 2.95 V rising limit. The bandgap amplifier offset reaches the thresholds about 25 times larger, so a 10/2 um input pair (2.8 mV sigma) gives 71 mV of threshold sigma, and 40 samples fail ``uvlo_rise_v_mc`` with 96 % probability.
     - medium
     - Targets are 2.68 V falling and 2.82 V rising. The threshold sigma is budgeted at 30 mV, which needs an amplifier offset sigma under about 1 mV (input devices of about 150 um2, or a larger pnp ratio). The comparator offset times 2.3 and the divider mismatch go into the same sum.
     - ``uvlo`` rows at six corners and 40 samples, and the sizing's UVLO prediction against them (planned).
   * - 7
     - 1 V into 5 Ohm asks for about 70 mA, above every limit, so the switch regulates and the bench reads about 28 Ohm as Ron.
     - medium
     - The point is taken with SET tied to VDDG to release the limit, and printed only when both gates are within 50 mV of VDDG. Ron at 1 mA stays the binding figure. Case 1 of the second review shows that the planned reference does not release the limit.
     - ``ron`` bench (built): ``ron_5ohm_ohm`` is 4.42 Ohm to 8.71 Ohm at the six corners with 72.9 mA to 106 mA flowing, and ``internal_gate_droop_mv`` holds the droop at 0.28 mV to 1.23 mV on the schematic (``signoff run``).
   * - 8
     - A sense amplifier offset holds XA or XB at COM + Vos, so at zero load the pass device sources Vos/(N Ron) through the sense device. With N = 100 and 3 mV sigma, the worst of 40 samples draws about 30 uA, the whole margin of the quiescent budget.
     - medium
     - The term is carried in the quiescent budget, with N of several hundred and an offset sigma under 1 mV. The built power stage has N = 100, so each path draws about 3.6 uA per mV of offset at tt, and the offset of AA and AB must be sized against the budget.
     - ``quiescent`` bench (built): ``iq_ua`` 62.5 uA to 99.98 uA at the six corners and ``iq_ua_mc`` 66.9 uA to 87.5 uA over 40 samples on the schematic (``signoff run``). The sizing predicts the sense offset term at 4.0 uA at tt_3v0 and 6.8 uA at ff_hot, and the worst of 40 samples at 86.0 uA (``python -m skims predictions``).
   * - 9
     - About 250 bench runs each spend about 5 s loading the kit's models. On 2 cores the simulations alone approach the 60 minute CI limit, and the time per run was only estimated.
     - medium
     - The steps that do not simulate get 15 minutes of their own. The first extraction times one ``step`` and one ``uvlo`` run and records them. Every bench has a minutes bound, and the ``uvlo`` bench runs on the ``uvlo`` cell alone.
     - CI time of the first whole run on the extracted limiter (planned).
   * - 10
     - A 15 uA output stage slews a 1.3 pF gate by 2.3 V in about 0.3 us, so the resistive step peaks near 130 mA, 6.5 times the limit.
     - low
     - The take-over pull-down of finding 3. If that is not enough, the peak rows stand as unmet stretch rows with the reason.
     - ``step`` bench, ``peak_ab_ratio`` and ``peak_ba_ratio`` (stretch, built). The pull-down is built, and the peak is still 6.3 to 9.0 times the limit, because the sense path takes about 0.4 us to follow the 100 ns ramp. The rows stand as unmet stretch rows.

Second review
-------------

A second reviewer read only the plan and the specification and simulated nothing. Each case was then checked with hand arithmetic and with small ngspice decks on the kit's models, which use ideal elements for the amplifiers, the gate clamps and the limiting loop. The decks are kept in ``doc/review/``, and ``make review`` runs them at the corners named in each row and prints every simulated figure quoted below. They are study decks, not benches, and ``make test`` does not run them. All three cases hold, with the numbers below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tying SET to VDDG saturates the limit instead of releasing it. AR drives the gate of MR to the rail, and Rset settles at VDDG less the VSG of the pfet diode and the drop of MR. With a 5 uA reference (200 kOhm), MR and MD of 10/1 um and a 10/1 or 4/4 um pfet diode, Rset reached 1.30 V to 1.98 V, so the limit rose only 1.3 to 2.0 times. A limit of 16 mA at ss_cold becomes 21 mA to 25 mA, and one of 22.5 mA at ff_hot becomes 37 mA to 44 mA. The drain of MD stayed at 0.76 V to 1.00 V, which the copy reaches easily. 1 V into 5 Ohm through the pair asks for 81 mA to 98 mA, so one gate regulates, ``ron_5ohm_ohm`` is not printed, and no row notices. The simulated figures are from ``make review``, deck ``doc/review/set_release.sp`` at tt, ss_cold and ff_hot.
     - medium
     - A detector on SET, tripping within about 0.4 V of VDDG and well above the 1.3 V needed for 25 mA, disables the pull-downs of both error amplifiers so that both gates stay at VDDG. The ``ron`` bench always prints ``ron_5ohm_ohm`` and the larger gate droop from VDDG, and an internal row fails when that droop exceeds 50 mV.
     - ``set_release`` cell (built), which switches off both sense paths instead, so that neither error amplifier nor take-over pull-down acts (``doc/sizing.rst``, "Release through SET"). ``ron`` bench with ``internal_gate_droop_mv``: 0.28 mV to 1.23 mV at the six corners and 0.40 mV to 0.83 mV over 40 samples on the schematic. ``sweep`` bench: release at 1.83 V (ss_cold) to 2.43 V (ff_hot), 501 mV to 837 mV above the knee, held at 100 mV by ``internal_release_above_knee_mv`` (``signoff run``).
   * - 2
     - Each polarity of the lockout bench only sees the gate of the device that blocks it. With 8 V from A to B, MA blocks alone and COM sits near B, so a GB left at VDDG changes nothing (2.9 uA at most, against 2.6 uA with both gates clamped). With 8 V from B to A and GB at VDDG, MB is fully on and lifts COM until the drain junction of MA conducts, 0.68 V to 0.92 V above A, and MA carries the rest in reverse through its own channel, whose gate is clamped to COM. Two 800 um devices passed 134 mA to 135 mA, 121 mA to 128 mA of it through the junction, against the 10 uA row. With both gates clamped the current stays under 2.6 uA either way, and it is highest at ff_hot. The figures are from ``make review``, deck ``doc/review/uvlo_polarity.sp`` at tt, ff_hot and ss_cold, with the junction areas of one drawn finger on each device.
     - high
     - The ``uvlo`` bench applies 8 V in each direction. ``off_ua`` is the larger of the two currents, and ``fall_v``, ``rise_v`` and ``hyst_mv`` come from the direction with less margin to the specification's rows, with both directions also printed for internal rows. A fault patch that removes the GB clamp must fail ``uvlo_off_ua``.
     - ``uvlo`` bench in both directions, ``uvlo_off_ua``, and an internal fault on the GB clamp (planned).
   * - 3
     - The limit budget does not close. The ±300 Ohm/sq corners of res_xhigh_po scale the limit by 0.870 to 1.176, so a nominal of 19.2 mA spans 16.7 mA to 22.6 mA before any other error. With ±3 % more, the 16 mA floor needs a nominal of at least 18.97 mA and the 22.5 mA ceiling allows at most 18.57 mA. The ceiling was rechecked: with 50 Ohm, 10 mH and the source stepped from 0.5 V to 8 V, a perfect loop enters the band of 22.5 mA at 17.2 us to 19.4 us for a switch Ron of 5 Ohm to 15 Ohm (18.0 us at 8.5 Ohm). The pair measured 6.9 Ohm at 20 mA at ff_hot, where the limit is highest, and with 1.5 Ohm of metal the 18 us ceiling is 22.5 mA. These figures are from ``make review``, deck ``doc/review/settle_ceiling.sp`` at ff_hot, which takes the band entry from the closed form of the load current. The plan's own floor of 16.5 mA would leave only ±0.4 % for everything else.
     - high
     - The limit at tt is centred at 18.75 mA, and every other corner error together (sense ratio, copy, MCA and MCB against MD, AR offset, extracted Kelvin IR drop) is held to ±1.5 %, which gives 16.06 mA to 22.39 mA. That share is split between the blocks before sizing, and the centre itself has only 18.68 mA to 18.84 mA of room. The floor is the row's 16 mA. The ``stage`` bench allows ±2 % of ratio error at each corner, which is wider than the whole share, so the sizing takes the stage's ratio at each corner and only its spread over corners counts against the share.
     - ``stage`` bench, ``internal_ratio_ab_pct`` and ``internal_ratio_ba_pct`` after extraction, and their mismatch rows at tt_3v0 (built). Sizing prediction of the limit and of ``settle_l`` at every corner (built). ``step`` and ``step_l`` limit and settling rows after extraction (planned).

Third review
------------

Before the control circuit was sized, the revised plan, the specification and the built power stage went to one more reviewer, who worked limits, mode changes and budgets with hand arithmetic, small DC runs on the kit's models and a simplified loop model (ideal sensing, an instantaneous error amplifier and 300 V/A of proportional gain). The reviewer confirmed the 10 mH ceiling (95 % of 22.5 mA at 17.8 us with the extracted 7.51 Ohm at ff_hot), the reference stack at ss_cold and 3.0 V, a copy error of -1.4 % to -2.3 % at L = 4 um, and a sense amplifier offset of 1 mV on the 52 mV sensed drop (1.9 %) against the 4 % sigma row. The findings are those of "Design review of the plan", third review, restated here.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - While the current is below the limit each gate sits at VDDG, so the compensation capacitor charges to VDDG. At the limit the gate must sit at 0.79 V (ff_hot) to 1.00 V (ss_cold). The clamp and the pull-down move the gate but not the capacitor, so 6.4 mA to 7.9 mA of excess current decays only with the integral time. The resistive step settled in 28 us to 30 us, the 10 mH step in 38 us to 44 us, and A reached 11.3 V to 13.1 V. Capacitors of 20 pF and 50 pF behaved the same.
     - high
     - While a loop is idle its capacitor node is held at a copy of the regulated gate voltage from a small replica, and the R-C branch is disconnected from the gate. In the reviewer's model this gave 0.2 us for the resistive step, 12.3 us to 17.2 us with 10 mH, and A at most 8.0 V. The preset's bias is counted in the quiescent budget.
     - ``step`` and ``step_l`` at six corners and 40 samples from the idle state, printing the current at 20, 60 and 120 us, and ``internal_peak_v`` and ``internal_peak_l_v`` holding the peak of A and B at 10.5 V (built, on the schematic).
   * - 12
     - The pfet diode of the reference mirror sits at 1.11 V to 1.39 V and its output into MD at 1.9 V to 2.4 V. At L = 1 um the output is 3.5 % (ss_cold) to 8.9 % (ff_hot) strong, so ff_hot reaches 22.1 x 1.089 x 1.014 = 24.4 mA. The plan also had the sign of the copy error wrong: the copy is weaker, by 16 % to 28 % at L = 0.5 um, which raises the limit.
     - medium
     - Every mirror in the limit path is at least 4 um long (+3.0 % to +3.8 % together over the corners). The mean folds into k m, and ±0.4 % counts against the budget.
     - ``reference`` bench at six corners, printing I(MD) Rset / VSET - 1 and the copy error, held by ``internal_mirror_error_pct`` and ``internal_copy_error_pct``, and the limit rows on the schematic (built). The device tables hold L = 4, 8 and 16 um at every corner (built).
   * - 13
     - The sense current comes from VDDG and leaves through the load terminal, so the load carries N + 1 sense currents. At N = 100 that is 1.0 %, which the ``stage`` bench's ratio error does not include, and ff_hot becomes 18.75 x 1.18 x 1.015 x 1.01 = 22.68 mA, over the 22.5 mA ceiling.
     - medium
     - The limit is (N + 1) k m VSET / Rset in the arithmetic and in the sizing.
     - ``python -m skims predictions``: the ``step`` bench at tt and tt_3v0 against the sizing's prediction within 0.3 % (built; -0.13 % and -0.16 % on the schematic).
   * - 14
     - The quiescent budget assumed N = 400. With N = 100 the 280 Ohm sense finger draws 11 uA over both paths at 3 mV of offset (the worst of 40 samples at 1 mV sigma). The comparison clamps draw m Iref each (10 uA at m = 1), and the release detector had no line. At ff_hot the resistor-set currents rise 1.18 times and a PTAT branch 1.57 times, which gives 93 uA before the clamps and 105 uA with them.
     - medium
     - The budget is summed at each corner, with the clamps, the detector and the presets. m stays below 1 (2.5 uA at m = 0.25), and the sense amplifiers' offset is held near 0.5 mV or N is raised.
     - ``quiescent`` bench (built): 99.98 uA at ff_hot against 98.6 uA predicted, and 87.5 uA for the worst of 40 samples against 86.0 uA (``signoff run``). Each term's prediction is in ``design/limiter.json`` and ``doc/sizing.rst``. The lockout's share is not in the bench yet (``skims:review:quiescent_control``).
   * - 15
     - At ss_cold Rset is 1.15 times nominal, so 25 mA at a 1.00 V nominal needs SET at 1.53 V. MR's body is COM, so a 20/1 MR needs its gate at 2.92 V, and AR reaches about 2.85 V. The linear range ends near 1.43 V (23.3 mA), and ``linearity_pct`` fails at ss_cold.
     - low
     - The nominal SET is 0.80 V with Rset scaled to match, so 25 mA needs 1.22 V and an MR gate near 2.5 V.
     - ``sweep`` bench (built): the knee is at 1.33 V at ss_cold (1.33 V to 1.59 V over the corners), above the 1.23 V that 25 mA needs there (``signoff run``).

Fourth review: the drawn control circuit
----------------------------------------

Once the control circuit was drawn and sized, the changes to the plan went to one more reviewer, with the requirements, the plan, its earlier reviews and the specification, but not the design files. The changes were the Miller placement of the loop's R-C (from the gate to the comparison node, with an nfet held on by VDDG as its resistor), one symmetric OTA for every amplifier, the ratios and the main sizes. The reviewer worked a loop model with the kit's MA, MB, sense finger, pass device and copy, MD, MC, cap_mim_m3_1 and the zero's nfet, with behavioural sense and error amplifiers, at every corner, and small DC runs of the reference. It reproduced the resistive step (16.21 mA to 22.07 mA, settling in 5.9 us to 8.4 us). It found no fault in the sense amplifier's headroom (0.58 V to 0.63 V across its input pair), the error amplifier's headroom and offset (10 mV moved the limit by 0.025 %), the bias (1.33 uA to 2.20 uA), AR's step response or the sense path's speed (90 % in 1.0 us to 1.45 us), and no run latched.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The zero's nfet is 19.6 kOhm (ff_cold) to 67 kOhm (ss_hot) with CA at 1.1 V, so the proportional term of the Miller R-C, R / ((N + 1) k), is only 3.7 V/A to 12.8 V/A. Regulating into 50 Ohm and 10 mH and stepping the source from 8 V to 9 V, the current rang with a 37 us to 46 us period. It did not decay at tt and grew at ff_cold. With an ideal capacitor preset the 10 mH step still rang by ±1.3 % at ff_cold from 25 us to 400 us.
     - high
     - Partly. With the transistor-level sense path the resistive step rang without settling once the proportional gain passed about 2.6 (0.17 MOhm at ss_cold), and the ``loop`` bench with the extracted power stage gave 0.1 degrees of phase margin at a gain of 2.35 (ss_cold), far below the reviewer's 0.8 MOhm. The zero is an nfet of 0.42/4 um (48 kOhm to 132 kOhm over the corners), chosen by the sizing from ro, and the capacitor is 110 um square. res_xhigh_po was tried again and let the operating point settle near 1e15 V on the zero's middle node, so the nfet stays. The 10 mH loop is still lightly damped, and the preset keeps its excitation small.
     - ``step_l`` at six corners and 40 samples with the current at 20, 60 and 120 us, and ``loop`` with ``internal_pm_l_ab_deg`` and ``internal_pm_l_ba_deg`` (built, open below 45 degrees). The 8 V to 9 V source step was not run.
   * - 17
     - Without the capacitor preset, the 10 mH step fails at ss_hot and ff_hot. The gate takes 15 us to 39 us to walk down from VDDG, the current overshoots to 29.7 mA (ss_hot) and 34.7 mA (ff_hot), and the Miller coupling then drives GA to COM with 20 mA to 27 mA in the inductor. A reached 58.8 V and 39.8 V in the model, which has no breakdown.
     - high
     - The preset of finding 11, arranged for the Miller form. While idle, both ends of the compensation are open, the gate-side plate is held at the replica's gate voltage and the other plate at DR, a copy of V(D). The comparison node is clamped 190 mV to 330 mV below V(D), because a clamp 60 mV below still sourced a fifth of m Iref at the trip point and lowered the limit by 20 %.
     - ``step`` and ``step_l`` at six corners and 40 samples, ``internal_peak_v`` and ``internal_peak_l_v`` (built, on the schematic).
   * - 18
     - The 1:1 reference mirror as first sized (pfet W 2 um, L 8 um) needs a VSG of 2.10 V to 2.19 V on the 3.0 V corners, which leaves MR 8 mV (ss_hot) to 101 mV (ss_cold) at the nominal SET. Iref then stops following SET 5 % low at 0.85 V (ss_hot, tt_3v0) and 0.91 V (ss_cold), so 25 mA cannot be reached and ``linearity_pct`` fails. A sweep of SET on the reference cell put the 1 % knee at 0.81 V at ss_hot, at the nominal setting itself.
     - medium
     - The sizing now requires the mirror's diode to leave MR at least 30 mV with SET at the setting for 25 mA (1.23 V at ss_cold), and chose W 8 um, L 8 um. The same sweep then put the knee at 1.27 V (ss_cold) to 1.52 V (tt). The wider diode's lower VSG raises the mirror error to +0.24 % to +0.60 %, whose mean folds into Rset.
     - ``python -m skims size`` (built). The sweep of SET, run outside the sign-off (``doc/sizing.rst``), and the ``sweep`` bench with ``knee_v`` (planned).
   * - 19
     - At ff_hot the drawn control circuit draws 59.1 uA idle. About 7 uA of it is sense current, because AA and AB have +1.2 mV of systematic offset (+0.54 mV at tt) and each idle path sources 3.5 uA. EA and EB draw about 11 uA each with their output ratio of 4. With the lockout's 24 uA to 31 uA and two clamps at m Iref (8.3 uA at m = 5/7), the sum is 91 uA to 98 uA before the release detector, the presets and the random offset current.
     - medium
     - None in this step. The quiescent bench and its prediction come with the on resistance and quiescent issue. The clamps are to draw from a small source of their own rather than m Iref, EA's output ratio is to drop to 2 once the pull-down gives the slew, and the sense amplifiers' systematic offset is to be set so that an idle path cuts off.
     - ``quiescent`` bench (built): 99.98 uA at ff_hot and at most 87.5 uA over 40 samples (``signoff run``), each block's prediction in ``doc/sizing.rst``. The error amplifiers' output ratio was not changed, because the split of its mirror moved the slowest 10 mH sample past 20 us (``skims:review:quiescent_control``).
   * - 20
     - At the first overcurrent into 50 Ohm, CA runs to the rail and kicks GA through the capacitor to 3.36 V to 3.92 V, up to 0.62 V above VDDG, where the drain junction of EA's output pfet would conduct in silicon. The gate then slews down at about 0.7 V/us, the peak lasts about 3.5 us at tt, and the current undershoots to 2.6 mA (tt) and 0.04 mA (ff_cold). The rows still pass on the schematic.
     - low
     - The preset of finding 17 keeps the capacitor off GA while idle. The current still falls to zero after the peak, because the sense path lags the 100 ns ramp.
     - The ``step`` bench printing ``ga_above_mv`` and ``low_ab_ma``, ``low_ba_ma`` (built).

Fifth review: compensation, preset and take-over
------------------------------------------------

Once the loops had their compensation, capacitor preset, comparison-node clamp and take-over pull-down, the change went to one more reviewer with the requirements, the plan and the specification, and with the generator and sizes of the change but not its benches. The reviewer ran ngspice on the drawn limiter in cases the benches do not cover. It found the idle state correct at all six corners (T low, each plate at VR and DR), the clamp 137 mV (ss_cold) to 327 mV (ff_hot) below V(D) with a sigma of 7 mV over 30 samples at tt_3v0, no plate below COM, and the 10 mH loop within +1.7 % and -2.1 % through a VDDG step from 3.3 V to 3.0 V and back. It did not run start-up with the lockout, which does not exist yet. The release detector in finding 21 was added after the review, and the figures given with each fix come from runs of the same cases on the final schematic, outside the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - With 10 mH the source drops back to 0.5 V at 60 us and steps to 8 V again at 72 us. After the release the gate climbs only at the integrator's rate, about 0.03 V/us to 0.08 V/us, so the loop is still active and its capacitor holds neither the preset nor the regulated state when the second step comes. The current rang with a 50 us period to 22.6 mA (limit 18.47 mA), A reached 10.89 V, and the current left its band until 52.9 us after the step at tt. At ff_hot it peaked at 26.0 mA, over the 24 mA row, and settled at 56.5 us.
     - high
     - A release detector in each regulator. A second copy of the sense current against four of the comparison unit's fingers raises L while the current is above 80 % of the limit, and T now needs L as well as a gate below VDDG. T rises at once, but falls only as MTS discharges CT, about 5 us, so the dip after a resistive step's peak does not release the loop. On the final design (with the changes of findings 25 and 26 and the 4 um zero) the same second step settled in 4.3 us (tt_3v0) to 19.5 us (ss_cold) at five corners. It still fails at ff_cold, 97.6 us with a peak of 27.7 mA and A at 16.9 V, because with 10 mH the current falls too slowly after the source drops to go below 80 % within the 12 us, so the loop is still active with its gate risen when the second step comes.
     - ``overload_second`` bench, A to B, with ``internal_second_settle_us`` and ``internal_second_peak_v`` at ff_cold, ss_cold and ss_hot (built). In ``make overload`` the second overload settles in 4.8 us (tt) to 19.8 us (ss_cold) at four corners and in 113.8 us at ff_cold, where A reaches 16.98 V. Both rows stand open in ``signoff/pending``.
   * - 22
     - The source ramps from 0.5 V to 1.5 V over 200 us into 50 Ohm, so the loop takes over with about 0.6 V across the switch, where the regulated gate is 1.2 V to 1.3 V. T rises once the gate is near 2.2 V and connects the plate preset at VR (0.91 V), and the capacitor kicks the comparison node 0.57 V above its trip point. The current fell from 18.6 mA to 0.10 mA at tt and to 0.05 mA at ss_cold, and returned to its band 18 us later.
     - medium
     - None in this step. On the final design the lowest current after take-over was still 0.19 mA (ss_hot) to 0.52 mA (ss_cold). Gating the pull-down off once T is high changed nothing, so the collapse comes from the plate's wrong level itself, not from the pull-down. The preset holds the regulated gate for 8 V across the switch, and a take-over at a low drain voltage needs a higher one.
     - ``overload_ramp`` bench, A to B, with ``internal_ramp_low_pct`` at tt, ff_hot and ff_cold (built). It ramps the source over 1 ms to 8 V into 50 Ohm, and to 1.2 times the demand with 0.6 V across the switch at the limit. In ``make overload`` the current falls to 1.3 % (tt) to 3.6 % (ss_cold) of the limit on the first ramp and 3.4 % to 9.1 % on the second. Open in ``signoff/pending``.
   * - 23
     - When T falls after a release, MH pulls the gate-side plate to VR and the other plate follows through the capacitor. MQ can only recharge it from DR, which has MR3's 5 uA, so DR fell from 1.165 V to 0.89 V and the idle loop's preset moved by 0.22 V. A second overload 0.3 us after T fell settled in 10.7 us instead of 2.7 us (same direction) and 9.0 us instead of 4.1 us (the other).
     - medium
     - None in this step. The release detector now clears T while the gate is still near its regulated level, so the plate moves less than in the reviewer's case, which released from about 1.9 V. This was not run again.
     - ``doc/review/preset_restore.sp`` (``make review``, six corners, typical res, A to B first). T falls 5.1 us to 6.2 us after the source drops, and DR falls from 1.09 V to 1.22 V to between 0.98 V and 1.11 V. The second step settles in 6.7 us (ff_cold) to 11.8 us (ss_hot) in the same direction and 2.5 us to 4.1 us in the other, against 2.0 us to 4.5 us from idle in the ``step`` bench. Open in ``skims:review:preset_restore``.
   * - 24
     - While A to B regulates, A falls to 0 V and B rises to 8 V within 100 ns. GA is at 0.9 V, so MA's channel and drain junction carry the reversed current and SA does not see it, and loop B stays blind until EA has released GA, about 1 us later. The current stayed above three times the limit for 1.36 us, against 0.37 us from idle, and A fell 0.75 V below COM, against the 0.44 V for which the plan sizes the guard rings.
     - medium
     - None in this step. On the final design the same case gave 1.39 us and 0.76 V at tt, because the detector's 5 us delay is longer than EA's own release. A faster release on reversal, or guard rings sized for 0.75 V over 1.4 us, is still to be chosen.
     - ``overload_reversal`` bench, 50 Ohm reversed within 100 ns at 35 us, with ``internal_reversal_high_us`` (1 us) and ``internal_reversal_low_v`` (-0.44 V) at their three worst corners (built). In ``make overload`` the current stays above three times the limit for 1.19 us (ff_cold) to 1.84 us (ss_cold), and A dips to -0.60 V (ff_cold) to -0.98 V (ss_hot). Open in ``signoff/pending``.

Sixth review: the release detector
----------------------------------

The release detector of finding 21 and the clamp's switch MLE changed the regulator again, so the change went to one more reviewer with the requirements, the plan, the specification and the generator and sizes, but not the benches. The reviewer ran about 110 ngspice decks on the drawn limiter. It found the detector harmless in the cases it was added for: the dip after a resistive step's peak drops L for only 0.1 us to 0.3 us, against T's fall time of 3.6 us (ff_hot) to 7.6 us (ss_cold), overloads of 1 us to 3 us release cleanly, a drop back to 78 % to 92 % of the limit gives no glitch of T, and the clamp sits 140 mV to 294 mV below V(D). It did not run mismatch, the extracted netlist, settings other than 0.80 V, or the reversal and second-step cases. The fixes of findings 25 and 26, and then the final design with its 4 um zero, were run after the review in the reviewer's cases, outside the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - A 10 mH load regulates at 8 V, then at 40 us the source drops to 102 % to 120 % of what the limit allows, leaving 0.05 V to 0.4 V across the switch. The gate must then sit near 2 V, where the nfet switch MS stops passing it and MT loses its drive, so T falls 5 us later although L stays high. The loop goes idle, the current ramps up again, and it runs as a sawtooth between 81 % and 100 % of the limit at tt, tt_3v0 and ss_cold, every 127 us at 120 %.
     - high
     - MS is now a transmission gate (MSP, gate TN), and an active loop is held by MTA and MTB. The hold first read the error amplifier's pair and now reads the current itself (finding 28). With the 6 um zero of that time the 120 % case then held within -3.1 % and +3.1 % of the limit at four corners over the last 200 us of 600 us. With the final 4 um zero, chosen afterwards for the loop's phase margin into 50 Ohm, it cycles again below the limit: 14.8 mA to 18.7 mA at tt, 12.7 mA to 16.2 mA at ss_hot and 18.3 mA to 22.1 mA at ff_cold, because at a low drain voltage the gate moves the current only weakly and the lower gain lets the inductor run.
     - ``overload_held`` bench, 50 Ohm and 10 mH held 800 us at 1.2 and 2.0 times the demand, with ``internal_held_ripple_pct`` (5 %) and ``internal_held_mean_low_ma`` and ``internal_held_mean_high_ma`` (the limit rows' window) at their three worst corners (built). In ``make overload`` the 1.2 times case runs as a sawtooth of 19.0 % (ff_cold) to 24.4 % (ss_hot) over the last 300 us, with its mean at 14.5 mA to 20.2 mA, and the 2.0 times case holds within 0.004 %. The 102 % case with 10 mH is not run. Open in ``signoff/pending``.
   * - 26
     - A 50 Ohm load ramps over 50 us to 102 % of what the limit allows, about 0.06 V to 0.09 V across the switch. The loop oscillates at 0.3 MHz to 0.64 MHz, -5.3 % to +1.5 % at ss_cold, -4.6 % to +1.2 % at ss_hot and -4.2 % to +1.4 % at tt_3v0, because the gate-side plate is stuck below 1.9 V while the gate swings. At 100.5 % and tt_3v0, T never rises and the loop regulates without compensation.
     - medium
     - The transmission gate and the hold of finding 25. The 102 % case then held within 0.2 % to 0.6 % peak to peak at all six corners over the last 60 us of 300 us, also on the final design. The 100.5 % case was not run again. T still rises only once the gate has left VDDG by a threshold, because raising it on the amplifier's pair alone connected the capacitor while the gate sat at VDDG, and the 10 mH step at ff_cold then left its band until 95 us.
     - ``doc/review/hold_50ohm.sp`` (``make review``, tt_3v0, ss_hot and ss_cold, typical res): over the last 60 us of 300 us the current moves 0 % to 1.72 % peak to peak at 100.5 % (ss_cold is worst), 0.29 % to 0.46 % at 102 % and 0.10 % to 0.26 % at 105 %, with its mean at 99.1 % to 99.9 % of the limit.
   * - 27
     - With the load held near 80 % of the limit, L has no hysteresis and sits mid-rail over a window about 1 mA wide, so its inverter draws 31 uA at tt and 40.5 uA at ff_cold from VDDG.
     - low
     - None in this step. A current-starved or long inverter, or hysteresis on L, comes with the quiescent budget.
     - ``doc/review/quiescent_near_release.sp`` (``make review``, tt, ff_hot and ff_cold, typical res): with the load ramped from 70 % to 95 % of the limit over 500 us, the A to B loop's L inverter peaks at 31.3 uA (tt), 36.5 uA (ff_hot) and 40.5 uA (ff_cold), at 80.7 % to 81.1 % of the limit. Open in ``skims:review:quiescent_control``.

Seventh review: the hold of an active loop
------------------------------------------

The first version of the hold of findings 25 and 26, which read the error amplifier's pair, and the shorter zero went to one more reviewer with the requirements, the plan, the specification and the generator and sizes. The reviewer ran about 60 transients of the drawn limiter at the six corners, with an edited copy that removes the hold for comparison. It found the standard steps settled (2.0 us to 4.4 us, and 8.7 us to 16.7 us with 10 mH), T released 4 us to 6 us after a load fell below 80 %, a reversal from A to B into B to A settled in 3.2 us to 9.1 us, supply steps between 3.0 V and 3.3 V never raised T while idle, start-up with 8 V across settled, and the transmission gate's pfet stayed within 0.2 V of the rails. It did not run mismatch, the extracted netlist, or 10 mH cases that dwell between 80 % and 100 % of the limit. It also noted the peak ratio of finding 10, which is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The hold reads the error amplifier's N2, but while the Miller branch is closed the comparison node stays within about 5 mV of V(D) whatever the load, so N2 always carries about half the tail and the hold lasts until the current falls below 80 %. With 50 Ohm, 8 V until 40 us, then 88 % of the limit for 60 us and 8 V again, T stayed high at ss_hot, the gate only reached 2.20 V, the capacitor was found at +0.98 V against its preset of -0.26 V, and the second step settled in 24.0 us, against 20 us. Without the hold the same case settled in 4.1 us.
     - high
     - The hold now reads the current itself. A third copy of the sense current, 5 % wider than the comparison copy (MKH), against the comparison device's fingers raises H above about 95 % of the limit, and H replaces N2 in the hold. In the same case, run outside the sign-off on the final schematic, the second step settled in 3.4 us at ss_hot, 2.8 us at tt_3v0, 2.6 us at ss_cold and 3.1 us at ff_hot, and 20 us after the drop the load drew its full 88 % (14.2 mA at ss_hot). The held overloads of findings 25 and 26 behaved as with the first hold. This hold is the reviewer's own proposal and has not yet been given to a fresh reviewer.
     - ``doc/review/hold_release.sp`` (``make review``, A to B at tt_3v0, ss_hot, ss_cold and ff_hot, typical res): after 85 % and 88 % of the limit T is released within 15 us and the second step settles in 2.2 us to 4.0 us. After 95 % T stays high at ss_hot and ff_hot for 60 us, and at ss_cold for 15 us, and the second step settles in 10.6 us to 19.7 us. At tt_3v0 the 95 % case releases and settles in 2.7 us. One direction only, because both loops are the same cell. Open in ``skims:review:hold_release``.
   * - 29
     - After an overload the source is set for 95 % of the limit (17.86 mA with the switch fully on at tt_3v0). The held loop throttles the load for about 200 us, 14.78 mA at 45 us, 16.50 mA at 60 us and 17.36 mA at 100 us, and T is released at 251 us. Without the hold the full current flows by 44 us.
     - medium
     - The hold of finding 28, which lets go below about 95 %. The 95 % case itself sits at the hold's threshold and was not run again.
     - ``doc/review/hold_release.sp``: 10 us into a dwell at 95 % the load draws 10.4 % (ss_cold) to 15.1 % (ff_hot) less than with the switch fully on, and 0.18 % less at tt_3v0, where the hold lets go. At 85 % and 88 % it draws 0.08 % to 0.17 % less. Open in ``skims:review:hold_release``.

Eighth review: the hold on a third sense copy
---------------------------------------------

The hold of finding 28, which reads the current through MKH, went to a fresh reviewer while the last sign-off run of that change was under way. The reviewer ran transients of the drawn limiter at tt, tt_3v0, ss_cold and ff_hot, A to B only, outside the sign-off, and a 100-copy mismatch run of the copy and sink devices. The overload benches and the review deck ``hold_spread`` now repeat each case, and each stands in ``signoff/pending`` with the figures of those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - With 50 Ohm, after an overload the source is set so that the load draws 97 % to 99 % of the limit. The hold keeps T high while the gate climbs back towards VDDG, and the gate-side plate charges to 3.03 V (tt) and 3.13 V (ff_hot) against its 0.91 V preset. A second 8 V step 570 us later settled in 15.6 us (tt) and 16.3 us (ff_hot), against 2.2 us and 4.0 us from idle. The 10 mH case from that state was not reached.
     - high
     - None yet. The reviewer proposed holding only while the comparison node also sits at its trip level. The loop is designed again in the issue "A loop that holds every overload".
     - ``overload_dwell`` bench, 50 Ohm, 500 us at 97 % of the limit, with ``internal_dwell_settle_us`` at ss_hot, ss_cold and ff_hot (built). In ``make overload`` the 8 V step after the dwell settles in 11.2 us (ff_cold) to 29.5 us (ss_hot). Open in ``signoff/pending``.
   * - 31
     - The hold's threshold sits at 96.3 % to 97.2 % of the limit in transients, and a 100-copy mismatch run of the copy and sink devices gave it a sigma of 1.79 %, so a few percent of parts would never hold at the limit.
     - medium
     - None yet. The reviewer proposed four times the area for MK and MKH.
     - ``doc/review/hold_spread.sp`` (``make review``, tt, 100 mismatch copies of MP, MK, MKR, MKH, MD, MCA and MHS in one run, seed 1): the threshold sits at 96.66 % of the limit with a sigma of 1.95 %, from 92.5 % to 101.1 %, and 4 of the 100 copies sit at or above the limit. Seeds 2 and 3 gave 96.17 % and 96.35 % with 1.82 % and 2.02 %. Open in ``skims:review:hold_spread``.
   * - 32
     - A resistive step to a source of about 1.1 V drives the gate too far down through the take-over pull-down, whose stop point is set for a high drain voltage. The current fell to 0.40 mA and settled at 26.7 us at tt, against the 20 us of the settling rows, in a case outside the benches. It is related to finding 22.
     - medium
     - None yet, for the loop redesign.
     - ``overload_low_step`` bench, a step into 50 Ohm to the limit times 50 Ohm plus 0.2 V (1.14 V at tt), with ``internal_low_step_settle_us`` and ``internal_low_step_low_pct`` at their three worst corners (built). In ``make overload`` the current falls to -0.002 % (ss_cold) to 1.6 % (ff_hot) of the limit and settles in 12.0 us (ff_cold) to 40.1 us (ss_hot). Open in ``signoff/pending``.

Ninth review: release through SET
---------------------------------

The release through SET (the ``set_release`` cell) and, as first proposed, a split of each error amplifier's output mirror (MM1 one finger, MP2 four fingers of MP1) went to a fresh reviewer with the requirements, the plan and the change. The reviewer worked the cases below on the drawn limiter at the six corners with real loads, in decks under ``doc/review/`` that ``make review`` runs (``bash doc/review/run.sh DECK`` runs one). The decks run res_xhigh_po at its typical sheet, because the kit's library sections carry no resistor corner, so the limits there sit near 18.7 mA at every corner. They ran no mismatch and no extracted netlist. The split of the mirror was withdrawn during the review (finding 37 and ``doc/sizing.rst``, "Quiescent current"), so the tree holds the amplifier from before it. Each deck that runs the whole limiter defines the amplifier it was written for ahead of the netlist, and the decks named ``_before`` define the one in the tree. Findings 34 and 36 were run with both. Findings 33, 35, 38 and 39 were run with the withdrawn amplifier only, and were not run again with the one in the tree.

Release thresholds, the release against the linear range, SET tied to VDDG during the 10 mH step, SET dropped from VDDG to 0.80 V into 50 Ohm, the resistive step and the loop margin found no fault. The thresholds came within 20 mV of the sizing's prediction (release 1.830 V to 2.428 V, hysteresis 89.5 mV to 152.9 mV, ``release_threshold``).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - SET is dropped from VDDG to 0.80 V while the released switch carries 8 V into 50 Ohm and 10 mH (134 mA to 147 mA). The loop pulls the gate down within 1.2 us to 1.5 us, and the inductor drives the drain of the regulating device to 201 V at tt, 323 V at ss_cold and 79 V at ff_hot against its 10.5 V rating. The model has no drain breakdown, so in silicon the 102 uJ in the inductor goes into avalanche. The current is back in its band after 35 us to 48 us. A slow ramp of SET back through the return threshold does the same (78 V to 312 V). Decks ``release_takeover_l`` and ``release_ramp_l``.
     - high
     - Clamp each drain actively. When A or B rises above about 9.5 V over COM, the device's own gate is pulled up so it carries the inductor's current at that voltage, and the current falls to the limit in about 250 us. A limit that falls slowly after the release (under 0.9 mA/us) would cover this case but not other inductive overloads.
     - The overload bench gets a return from release into 10 mH at six corners, with the peak of A and B held at 10.5 V as in the step benches.
   * - 34
     - At ss_hot the plain 0.5 V to 8 V step into 50 Ohm with SET held at 1.2 V (about 24 mA with res high) never settles. The current swings between 0 and 129 mA at 0.7 MHz for as long as the run lasts. SET at 1.5 V does the same, and at 2.06 V the step has not settled after 120 us. At ss_cold the same cycle (0.88 MHz, 0 to 116 mA and 122 mA) follows a drop of SET from VDDG to 1.2 V or 1.5 V, while the step from idle at those settings settles. On a slow SET ramp down from the release the current crosses 80 mA 340 times at ss_cold and 386 times at ss_hot, the last time at 1.03 V and 0.98 V. The amplifier from before the change gives the same cycle (0 to 126 mA at ss_hot), so it predates the change, and the release makes it reachable at ss_cold. Into 50 Ohm the loop has 31 deg of margin at ss_hot at the nominal setting, and at 1.2 V it has 21 deg at 1.03 MHz. Decks ``return_high_setting``, ``return_high_setting_before``, ``release_ramp``, ``near_release_3v0`` and ``loop_margin_high``.
     - high
     - Size the compensation for the highest setting the specification names (25 mA, 1.23 V with res high at ss_cold), not only for 0.80 V. This is the open phase-margin item carried to a higher current, so one fix covers both.
     - The step bench gets a second setting of 1.2 V at six corners, and the overload bench a return from release to 1.2 V. The loop bench runs at 1.2 V as well.
   * - 35
     - A 50 ns pulse of SET to VDDG while the limit holds 8 V into 50 Ohm releases the limit. The current rises to 56 mA to 144 mA (3 to 7.7 times the limit), then falls to between 0.02 mA and 18.5 mA, and is back in its 5 % band after 5.9 us to 6.8 us. The same pulse to 1.5 V moves the current by at most 2.3 mA and settles in 0.4 us to 0.8 us. Deck ``set_glitch``.
     - medium
     - Delay the release, not the return, by a few microseconds. A capacitor on NR that only MN's few microamps discharge does this, and MS1 still recharges it at once.
     - ``set_glitch`` in the overload bench, with the peak after the pulse held at three times the limit.
   * - 36
     - The quiescent bench holds SET at 0.80 V only. At ff_hot with typical res and the amplifier under review the block draws 63.2 uA there, 74.4 uA at 1.23 V (the 25 mA setting), 77.4 uA with SET tied to VDDG, and 118.6 uA at the release threshold on a 2 ms SET ramp, where the detector alone draws up to 33 uA within a few millivolts of SET. With the amplifier from before the change, which the tree holds again, the same cases give 85.4 uA, 97.1 uA, 100.1 uA and 141.4 uA, so SET tied to VDDG breaks the 100 uA row at typical res before the lockout is counted. The plan's lockout takes 20 uA at tt and 23.6 uA to 31.4 uA at ff_hot. Even with the amplifier under review the row then holds at ff_hot only at the nominal setting, and only while the lockout stays under about 26 uA (the sign-off run of the bench in the tree read 74.0 uA there with res low). Decks ``quiescent_terms``, ``quiescent_terms_before`` and ``release_threshold``.
     - high
     - While REL is high, switch off AR, the reference mirror and the comparison, which the released switch does not use. Build the detector's first inverter from long devices so its crossover stays under a microamp. Give the lockout its budget at ff_hot.
     - The quiescent bench at SET 0.80 V, 1.23 V and tied to VDDG, and on a slow SET ramp through the release, once the lockout is in.
   * - 37
     - With 10 mH at ff_hot the step enters its band at 19.85 us with the amplifier under review and at 18.91 us with the one it replaces (16.92 us against 16.66 us at ss_hot, within 0.01 us at the other corners). The row is 20 us and the plan budgets 18 us. Res low raises the ff_hot limit about 18 %, and the current then has further to climb through 10 mH, so at the specification's ff_hot corner the row is likely missed. We did not run that corner. On its own the amplifier changes little: 0.6 dB to 1.3 dB less gain, 1.5 % to 4 % lower unity gain, a 3 % to 5 % slower fall, and the loop's phase margin moves by 0.25 deg at most. Decks ``step_10mh``, ``step_10mh_before``, ``ea_mirror``, ``loop_margin`` and ``loop_margin_before``.
     - medium
     - Run step_l at ff_hot with res low with both amplifiers before taking the change. If the margin is gone, try MP1's branch at two fingers, which keeps most of the saving.
     - settle_l_ab_us and settle_l_ba_us at ff_hot in the sign-off.
   * - 38
     - With SET at 0.21 V, the 5 mA setting at tt, the step settles at 14.2 mA to 15.0 mA at tt and at 0 mA at ss_cold and ff_cold. At 0.30 V every corner is within 2 % of the line (6.96 mA to 7.11 mA). On a slow ramp of SET up from 0 V, ff_cold passes 137 mA at 0.1 V, so the switch is fully on. A DC sweep shows the same (13.4 mA at 0.1 V and 0.2 V at tt, 141 mA at 0.2 V at ff_cold), and the slow ramp that the sweep bench now runs gives a linearity of 55 % to 119 % at the four corners where it forms a line over more than 0.1 V. The release detector is idle at these settings, so the fault predates the change, and the new sweep bench is what shows it. Decks ``low_setting_step``, ``setting_ramp`` and ``setting_dc_sweep``.
     - medium
     - Find which idle level stops tracking Iref below about 0.25 V and make it track, or state the lowest setting that holds. The idle clamp level VCL and the preset level VR are fixed by PBIAS and do not follow Iref.
     - A step at 0.21 V at six corners. linearity_pct (stretch) shows it once the sweep runs at every corner.
   * - 39
     - Released, the switch passes 134 mA to 147 mA from 8 V into 50 Ohm, and the device in reverse holds its drain 0.31 V to 0.53 V below COM for as long as the release lasts. With the junction of one drawn finger modelled it conducts 5.1 mA at ss_hot and 1.6 mA at ff_hot into the substrate. The plan adds the collector ring for the step's peak (0.44 V at 130 mA), which lasts microseconds. Decks ``released_junction`` and ``release_step_l``.
     - low
     - Size the collector ring for 5 mA continuous, or give the datasheet a released current above which the drain dips more than about 0.3 V.
     - ``released_junction`` at ss_hot, and the same case on the extracted stage once it carries junction areas.

Findings 33 to 36, 38 and 39 have no fix in this step, and each stands in ``signoff/pending`` under ``skims:review:``. Finding 37 is settled by withdrawing the split. Finding 38 is the case that the sweep bench found at the same time (``skims:review:low_setting``).

Nothing in the specification was eased.

Figures of the schematic
------------------------

Numbers 40 to 43 are taken by "Design review of the plan", section "Review of the replica loop", for a loop that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - Figures of the schematic's limit, quiescent, 10 mH and Ron prediction hold only with res_xhigh_po flat and the schematic power stage. Low settings can leave the switch fully on.
     - medium
     - The documents say so.
     - No deck yet.
