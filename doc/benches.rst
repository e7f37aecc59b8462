Testbenches
===========

Every bench is a plain ngspice deck in ``benches/`` that ``signoff`` runs on the extracted netlist at the six corners of the specification, and at tt_3v0 over 40 fixed-seed mismatch samples where a row asks for it. The gate supply is an ideal source between VDDG and COM, fed from ``{vdd}``. Each deck prints its figures as ``name = value``.

The ``stage``, ``step``, ``step_l``, ``loop``, ``reference``, ``ron``, ``quiescent``, ``sweep``, ``coss``, ``sense`` and six ``overload`` benches are built. The ``uvlo`` bench is planned, and stands in ``signoff/pending`` until it exists. Their descriptions below include the rules that came out of the second review of the plan. Until the limiter is laid out, its rows run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Setup
     - Figures
   * - stage (built)
     - ``power_stage`` alone, COM at ground, both gates at VDDG, XA and XB held at COM by 0 V sources. A current source forces 1 mA and then 20 mA through the pair, each way.
     - ``ron_ab_ohm`` and ``ron_ba_ohm`` at 1 mA. ``ratio_ab_pct`` and ``ratio_ba_pct``, the sense ratio error (main current over sense current, over N, less 1) at 20 mA, sensed by SB from A to B and by SA from B to A.
   * - step (built)
     - ``limiter`` with a 50 Ohm load, source stepped from 0.5 V to 8 V in 100 ns at 5 us, SET at its nominal 0.80 V. A to B runs first, then B to A from the idle state again after a reset, so both directions see the same mismatch sample.
     - ``limit_ab_ma``, ``limit_ba_ma`` at 60 us after the step, and the current 20 us after it (``i20_ab_ma`` and the same from B to A), so a slow tail shows. ``settle_ab_us``, ``settle_ba_us``, the last entry into the 5 % band around the limit, counted from the step, or 61 us when the current leaves the band again before the run ends. Each run stops 1 us after the limit is read, because no row reads the current later. Up to 8636170 the runs went on to 120 us after the step, and each took twice as long. In the ``make test`` run of 8636170 the current there had moved from the limit by at most 0.003 % into 50 Ohm and 0.63 % with 10 mH, at the six corners. The ``overload`` bench holds the current for hundreds of microseconds. ``peak_ab_ratio``, ``peak_ba_ratio``. ``dip_mv``, the largest dip of A or B below COM from 20 us after the step, in either direction, held at 200 mV by ``internal_dip_mv`` so the sensed device's drain junction stays off at 125 C. ``crest_dip_mv``, the same over the whole of both runs, so that it includes the step's crest, where the plan draws the collector ring for 0.44 V. It is printed, and no row holds it. ``peak_v``, the highest voltage of A or B against COM over both runs, held at the 10.5 V drain rating of nfet_g5v0d10v5 by ``internal_peak_v``. ``ga_above_mv``, the largest excursion of GA or GB above VDDG, and ``low_ab_ma``, ``low_ba_ma``, the lowest current between the peak and 60 us after the step.
   * - reference (built)
     - The ``bias``, ``reference``, ``comparison`` and ``sense_copy`` cells alone. CA and CB are held at V(D) as the error amplifiers hold them. Two sense copies share a gate set by a diode-connected pass device at the nominal sense current (18.75 mA over N + 1). One copy has its drain at V(D), the other at COM like its pass device.
     - ``mirror_error_pct``, I(MD) Rset / VSET - 1, with Rset taken as V(RN) over its current, so AR's offset is in it. ``copy_error_pct``, the first copy's current over the second's, less 1. Internal rows hold each within 0.6 % of the sizing's prediction at tt.
   * - step_l (built)
     - As ``step`` with 10 mH in series with the 50 Ohm load, both directions from the idle state.
     - ``limit_ab_ma``, ``limit_ba_ma`` and ``settle_ab_us``, ``settle_ba_us`` as in ``step``, the current 20 and 60 us after the step (``i20_ab_ma``, ``i60_ab_ma`` and the same from B to A), and ``peak_v``, held at 10.5 V by ``internal_peak_l_v``.
   * - loop (built)
     - The limiter's cells wired as ``limiter`` wires them, with the loop broken between each regulator's G pin and the power stage's gate by a 0 V source and a 0 A current source, so the operating point is kept. An 8 V source drives 50 Ohm, with and without 10 mH in series, so the loop regulates near the limit. A fifth case, A to B into 50 Ohm, sets the source from the first case's operating point (limit times 50 Ohm, plus 0.35 V, plus V(COM)), so MA regulates in triode with about 0.35 V across it at every corner. Two AC runs per case, from 1 kHz to 10 MHz, give the loop gain by Middlebrook's double injection. In full 1 Hz to 1 GHz sweeps every case crossed unity once at each corner, with the gain above 23 below 1 kHz and below 0.08 above 4 MHz.
     - ``pm_ab_deg``, ``pm_ba_deg`` (50 Ohm), ``pm_l_ab_deg``, ``pm_l_ba_deg`` (10 mH) and ``pm_t_ab_deg`` (the triode case, with ``vds_t_ab_v``), each at the crossing with the least margin, and the crossover frequencies. ``python -m skims predictions`` compares the triode case and the 50 Ohm case A to B with the sizing's loop prediction. ``op_*_ma`` and ``gate_*_v`` show that the operating point regulates. Rows ``internal_pm_*`` hold each margin at 45 degrees. Without a crossing the deck prints 0.
   * - ron (built)
     - ``limiter``, COM floating on 1 GOhm. A current source forces 1 mA into A and out of B at the bench ground, then the reverse, with SET at 0.80 V. Then SET is tied to VDDG and 1 V drives A through 5 Ohm.
     - ``ron_ab_ohm``, ``ron_ba_ohm`` at 1 mA. ``ron_5ohm_ohm``, V(A, B) over the load current, with ``ron_5ohm_ma``, and ``gate_droop_mv``, the larger drop of GA or GB below VDDG, all printed on every run. 1 V into 5 Ohm asks for 70 mA to 110 mA, far above the highest limit, so a limit that is not released pulls a gate down and ``internal_gate_droop_mv`` (50 mV) fails instead of a figure going missing.
   * - quiescent (built)
     - ``limiter``, COM floating on 1 GOhm, switch on, A and B tied to COM through 1 kOhm each, SET at 0.80 V. One operating point.
     - ``iq_ua``, the current drawn from VDDG, and ``ga_v``, ``gb_v``, the gates against COM, which show that the switch is on.
   * - uvlo
     - VDDG ramped from 3.6 V to 1.8 V and back, 8 V across the switch into 50 Ohm, run once in each direction. One direction alone cannot see a gate that stays on, because the other device blocks by itself.
     - ``off_ua``, the larger of the two directions. ``fall_v``, ``rise_v`` and ``hyst_mv`` from the direction with less margin to the specification's rows, with both directions printed for internal rows.
   * - sweep (built)
     - ``limiter``, A to B only, because both loops are the same cell. An 8 V source drives A through 50 Ohm, B at the bench ground. SET is ramped from 0 to VDDG in 3.3 ms, which the loop follows to within 0.01 % at 0.80 V, and then down again from the idle state. A DC sweep of the limiter falls back to gmin stepping at every point, about a second a point, so the ramps replace it. A nine-point DC sweep of the source at SET 0.80 V gives the load regulation. The rising curve is written to ``sweep_curve.txt`` in the run's folder for ``python -m skims published``.
     - ``linearity_pct``, the largest departure from the least-squares line through the points between 5 mA and 25 mA, in % of the line. ``knee_v``, the lowest setting above the nominal 0.80 V where the limit leaves the line through the limit at 0.40 V and at 0.80 V by more than 5 %, so that whatever happens at the low end cannot pass for the end of the range. ``release_v``, the first crossing of 100 mA above the knee, rising, and ``return_v``, falling, with ``release_hyst_mv``. ``release_above_knee_mv``, held at 100 mV by ``internal_release_above_knee_mv``. ``load_reg_pct``, 100 (I(8 V) / I(2 V) - 1) across the switch at SET 0.80 V, and ``limit_0p8_ma``.
   * - coss (built)
     - ``limiter`` with VDDG held at 0 V against COM instead of ``{vdd}``, the state the lockout will hold below its threshold, so no gate is driven above COM. COM is the bench ground, and B and SET sit at COM. A 1 V step with a 10 ns edge drives A through 50 pF. A second run drives A at 0.5 V, half the step, from a source with an AC part, and takes the current into the limiter's pin.
     - ``coss_pf``, the charge shared with the 50 pF, 50 pF (Vstep / V(A) - 1), read 1 ns after the edge. The step lifts the undriven gates (0.27 V at ff_hot), and the power devices then slowly drain A, so a later reading would count that leakage as capacitance. ``coss_ac_pf``, Im(I) / (2 pi f V) at 10 MHz, where the reading is flat at every corner. ``coss_ratio``, the first over the second, which ``internal_coss_agreement`` holds between 0.8 and 1.25, so a factor of 2 or a wrong node fails. A pin with no capacitance at all voids the run, because the ratio would divide by zero.
   * - sense (built)
     - ``power_stage``, ``bias``, the sense amplifier AB and the sense copy PB, wired as ``limiter`` wires them. It runs A to B only, because both sense paths are the same cells and the ``stage`` bench measures the power stage in each direction. COM is the bench ground and both gates sit at VDDG. XA is tied to A, where the idle path leaves it. The copy drains are held by sources at the levels they have while the loop regulates at SET 0.80 V: CA at 1.15 V, the middle of V(D) over the corners (1.09 V to 1.22 V), and QA and HA 0.25 V and 0.5 V below VDDG. The source on CA gives the copied current. A current source forces the nominal limit of 18.75 mA from A to B for an AC run, then steps it to seven times the limit with a 10 ns edge in a 6 us transient. The final copy of the step comes from an operating point at seven times the limit. A corner takes 14 s to 18 s on one core with the extracted power stage.
     - ``sense_lag_100k_deg`` and ``sense_lag_300k_deg``, the phase lag of the copied current behind the load current. ``sense_report_us``, the time from the step until the copied current stays within 10 % of its final value. It is 6 us, the whole run, where the copy is still outside the band at the end or was already inside it before the step. ``sense_ratio`` and ``sense_ratio_7x``, the load current over the copied current at the limit and at seven times it, show that the chain is wired. Rows ``internal_sense_*`` hold the lags at 5 deg and 15 deg and the report at 0.3 us. These are the figures of a first-order chain with a time constant of 0.14 us, which reports the step in 0.3 us. In a ``signoff sim`` run of the bench on the tree after 8636170, with the extracted power stage, the chain lagged 15.3 deg to 21.1 deg at 100 kHz and 43.7 deg to 61.4 deg at 300 kHz, and reported the step in 0.76 us to 1.53 us.
   * - overload (built)
     - ``limiter``, A to B only, because both loops are the same ``regulator`` cell, in six decks named ``overload_*``. Each deck first steps 50 Ohm from 0.5 V to 8 V, reads Ron at 0.5 V before the step and the limit 20 us after it, and sets its sources from them, so no level in a deck is typed for a corner. ``held`` steps 50 Ohm and 10 mH to 1.2 times the limit's demand, Ilim (50 Ohm + Ron), for 800 us, and then from the idle state to 2.0 times. ``second`` steps 50 Ohm and 10 mH to 8 V at 5 us, back to 0.5 V at 60 us and to 8 V again at 72 us. ``ramp`` ramps the source over 1 ms from 0.5 V to 8 V into 50 Ohm, and then to 0.6 V + Ilim R into R = 3 V / Ilim - 6 Ron, which asks for 1.2 times the limit with 0.6 V across the switch at the limit, held for 200 us. ``dwell`` steps 50 Ohm to 8 V at 5 us, draws 97 % of the limit from 40 us and steps to 8 V again at 540 us. ``low_step`` steps 50 Ohm to Ilim 50 Ohm + 0.2 V, 1.14 V at tt. ``reversal`` steps A to 8 V through 50 Ohm at 5 us and at 35 us takes A's source to 0 V and B to 8 V within 100 ns. The long runs cap the time step at 100 ns to 500 ns with ``trtol=1``. At tt a run of the same decks capped at 10 ns differed by at most 0.2 % in the times, voltages, means and ripple and by at most 0.22 points in the least currents (the ramp's 1.30 % against 1.47 %), while with the default ``trtol`` of 7 and a 500 ns cap the ramp read 14.4 %. Each run is hundreds of microseconds long, so ``make overload`` runs every deck at tt, ss_hot, ss_cold, ff_hot and ff_cold and writes the table ``build/overload/figures.md``, and the sign-off holds each row at the three corners where that run found it worst. In ``signoff sim`` runs on one core a deck took 5 s to 20 s at one corner (``held`` 14 s to 20 s, ``ramp`` 14 s to 19 s, ``dwell`` 9 s to 19 s, ``low_step`` 7 s to 12 s, ``second`` 8 s to 11 s, ``reversal`` 5 s to 9 s), and ``make overload`` took 2 min 18 s on three cores.
     - ``held_ripple_pct``, the peak to peak current over the last 300 us in % of its mean, the larger of both levels, and ``held_mean_low_ma``, ``held_mean_high_ma``, the lower and the higher mean, with each level's own ``ripple_120_pct``, ``mean_120_ma``, ``ripple_200_pct`` and ``mean_200_ma``. ``second_settle_us``, the last entry into the 5 % band around the limit, counted from the second step, and ``second_peak_v``, the highest V(A) or V(B) against COM over both overloads. ``ramp_low_pct``, the least current once the current has first reached 95 % of the limit, in % of the limit, the lower of ``low_8v_pct`` and ``low_120_pct``. ``dwell_settle_us`` and ``low_step_settle_us`` are counted as ``second_settle_us``, and ``low_step_low_pct`` as ``ramp_low_pct``. A current that enters the band later than 120 us after its step, or never, reads 121 us, and one that never reaches 95 % reads 0 %, so either fails its row. ``reversal_high_us``, the time the current spends above three times the limit either way, and ``reversal_low_v``, the lowest V(A) or V(B) against COM, both from the reversal on. Every deck prints ``limit_ma`` and ``ron_ohm``, and rows ``internal_<figure>`` hold the figures.

Cost of the benches
-------------------

The sign-off run is most of CI, and three benches are most of the sign-off run. The table gives each bench's runs in ``signoff run`` and the wall time of one run, from the run folders of the ``make test`` run on the tree that added the overload and sense benches, with eight runs side by side on eight cores. Alone on one core a loop run took 308 s to 318 s at tt (``doc/sizing.rst``, "Loop over the operating space") and a step run 26 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One run (s)
     - All runs (core-minutes)
   * - loop
     - 6
     - 450
     - 45.0
   * - step_l
     - 46
     - 25.0
     - 19.2
   * - step
     - 46
     - 25.0
     - 19.1
   * - stage
     - 46
     - 5.8
     - 4.5
   * - ron
     - 46
     - 3.8
     - 2.9
   * - sweep
     - 6
     - 26.3
     - 2.6
   * - sense
     - 6
     - 19.2
     - 1.9
   * - six overload decks
     - 22
     - 4.4 to 15.3
     - 3.8
   * - quiescent, coss, reference
     - 58
     - 0.4 to 2.5
     - 1.3

The step benches stop 1 us after the limit is read, which halved each run. The stage bench solves the extracted power stage with KLU, about four times faster with the same figures. Three more changes were tried and left out. KLU in the step benches sped each run by a fifth at tt, but at ss_cold and ff_cold the first operating point then fell back to a transient op and the steps started from another state (``settle_l`` read 30.1 us and 33.4 us instead of 11.2 us and 16.6 us). A full ``.nodeset`` in the loop bench, taken from the operating point at tt, made the operating points converge at once at tt and ff_cold (126 s and 178 s for a run, with the same figures to eight digits), but at ss_cold they fell through to source stepping and took longer than without it. Fewer AC points (25 a decade) saved nothing measurable, because the loop bench spends most of its time in operating points, three for each case.
