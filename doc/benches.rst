Testbenches
===========

Every bench is a plain ngspice deck in ``benches/`` that ``signoff`` runs on the extracted netlist at the six corners of the specification, and at tt_3v0 over 40 fixed-seed mismatch samples where a row asks for it. The gate supply is an ideal source between VDDG and COM, fed from ``{vdd}``. Each deck prints its figures as ``name = value``.

The ``stage``, ``step``, ``step_l``, ``loop``, ``reference``, ``ron``, ``quiescent``, ``sweep`` and ``coss`` benches are built. The ``uvlo`` bench is planned, and stands in ``signoff/pending`` until it exists. Their descriptions below include the rules that came out of the second review of the plan. Until the limiter is laid out, its rows run on the schematic.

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
     - ``limit_ab_ma``, ``limit_ba_ma`` at 60 us after the step, and the current 20 us after it (``i20_ab_ma`` and the same from B to A), so a slow tail shows. ``settle_ab_us``, ``settle_ba_us``, the last entry into the 5 % band around the limit, counted from the step, or 61 us when the current leaves the band again before the run ends. Each run stops 1 us after the limit is read, because no row reads the current later. Up to 8636170 the runs went on to 120 us after the step, and each took twice as long. In the ``make test`` run of 8636170 the current there had moved from the limit by at most 0.003 % into 50 Ohm and 0.63 % with 10 mH, at the six corners. The ``overload`` bench holds the current for hundreds of microseconds. ``peak_ab_ratio``, ``peak_ba_ratio``. ``dip_mv``, the largest dip of A or B below COM from 20 us after the step, in either direction, held at 200 mV by ``internal_dip_mv`` so the sensed device's drain junction stays off at 125 C. ``peak_v``, the highest voltage of A or B against COM over both runs, held at the 10.5 V drain rating of nfet_g5v0d10v5 by ``internal_peak_v``. ``ga_above_mv``, the largest excursion of GA or GB above VDDG, and ``low_ab_ma``, ``low_ba_ma``, the lowest current between the peak and 60 us after the step.
   * - reference (built)
     - The ``bias``, ``reference``, ``comparison`` and ``sense_copy`` cells alone. CA and CB are held at V(D) as the error amplifiers hold them. Two sense copies share a gate set by a diode-connected pass device at the nominal sense current (18.75 mA over N + 1). One copy has its drain at V(D), the other at COM like its pass device.
     - ``mirror_error_pct``, I(MD) Rset / VSET - 1, with Rset taken as V(RN) over its current, so AR's offset is in it. ``copy_error_pct``, the first copy's current over the second's, less 1. Internal rows hold each within 0.6 % of the sizing's prediction at tt.
   * - step_l (built)
     - As ``step`` with 10 mH in series with the 50 Ohm load, both directions from the idle state.
     - ``limit_ab_ma``, ``limit_ba_ma`` and ``settle_ab_us``, ``settle_ba_us`` as in ``step``, the current 20 and 60 us after the step (``i20_ab_ma``, ``i60_ab_ma`` and the same from B to A), and ``peak_v``, held at 10.5 V by ``internal_peak_l_v``.
   * - loop (built)
     - The limiter's cells wired as ``limiter`` wires them, with the loop broken between each regulator's G pin and the power stage's gate by a 0 V source and a 0 A current source, so the operating point is kept. An 8 V source drives 50 Ohm, with and without 10 mH in series, so the loop regulates near the limit. Two AC runs per case give the loop gain by Middlebrook's double injection.
     - ``pm_ab_deg``, ``pm_ba_deg`` (50 Ohm), ``pm_l_ab_deg``, ``pm_l_ba_deg`` (10 mH), each at the crossing with the least margin, and the crossover frequencies. ``op_*_ma`` and ``gate_*_v`` show that the operating point regulates. Rows ``internal_pm_*`` hold each margin at 45 degrees. Without a crossing the deck prints 0.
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
