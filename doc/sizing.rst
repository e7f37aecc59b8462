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
     - ``power_stage``, the bias, both sense paths, ``reference``, ``comparison``, EA and EB with their compensation, and a clamp nfet on each gate for the lockout
   * - ``bias``
     - PBIAS, VDDG, COM
     - res_xhigh_po from VDDG into an nfet diode, mirrored into the pfet diode that biases every amplifier's tail (1.3 uA at ss_cold to 2.2 uA at ff_hot)
   * - ``sense_amp``, ``reference_amp``, ``error_amp``
     - INP, INN, OUT, PBIAS, VDDG, COM
     - symmetric OTA with a pfet input pair (its well at VDDG), nfet diode loads and an nfet and a pfet output mirror, so OUT swings to either rail
   * - ``sense_copy``
     - X, C, G, VDDG
     - the pass device of a sense path (k fingers) and its copy (one finger)
   * - ``reference``
     - SET, IREF, RB, PBIAS, VDDG, COM
     - AR, MR, AR's output capacitor, Rset from RN to RB, and MR1 and MR2
   * - ``comparison``
     - D, CA, CB, COM
     - MD, MCA and MCB

The UV input of the clamps is tied to COM inside ``limiter`` until the lockout exists, and the error amplifiers' pull-ups have no disable yet. Both stand in ``signoff/pending`` under ``skims:cell:uvlo``.

Each loop is compensated by cap_mim_m3_1 (70 um by 70 um, about 10 pF) in series with an nfet held on by VDDG (W 0.42 um, L 1.5 um), from the gate to the comparison node. The comparison node is then the loop's integrating node, so the error amplifier's offset only moves MCA's drain voltage and hardly the limit. A res_xhigh_po in place of the nfet let ngspice's operating point settle on a false solution, with the resistor's middle node near 1e9 V, where the kit's voltage coefficient makes the resistor negative. AR drives MR's gate, which has 3.2 pF to COM (40 um by 40 um) as its dominant pole. Without it the reference loop oscillated near 1 MHz.

Matched fingers are drawn as nf of one device and not as m copies. The kit draws one threshold offset per instance, so m copies share it, and a mismatch run would show the offset of a single finger. In 40 seeds of the step bench at tt_3v0, run with ``skims.ngspice`` outside the sign-off on an earlier sizing, m copies gave a sigma of 3.2 % (A to B) and 4.2 % (B to A). The same seeds with nf gave 2.6 % and 3.2 %, against 2.9 % predicted. The power stage keeps its m copies, because its layout draws each finger as a device of its own.

What the sizing chooses
-----------------------

N is the power stage's main fingers over its sense fingers. The nominal limit is 18.75 mA at tt with SET at 0.80 V and Iref near 5 uA. The other corner errors together must stay within ±1.5 %, split before sizing as 0.4 % for the sense ratio, 0.6 % for the spread of the copy and mirror errors over the corners, and 0.25 % each for the comparison and for AR. The sigma of the limit at tt_3v0 must stay under 4 %, split as 2.4 % for the sense amplifier, 1.2 % for the copy, 1.0 % for the comparison, 0.9 % for the reference mirror, 0.5 % for the sense finger and 0.4 % each for AR and Rset.

The choices run in this order.

#. m and the pass finger. Over fractions below 1 with up to 8 diode fingers, and pass fingers of 1 to 8 um at L = 4 um, the smallest m is taken whose copy meets its mismatch share and whose copy error moves by less than 0.6 % over the corners. k is then the sense current at the nominal limit over m Iref, rounded. Narrow pfets are refused by the second test, because the kit's 1 um pfet at ff has a copy error of -9 % to -11 % at L = 4 um, against -1.5 % for the 8 um table.
#. The comparison unit (L = 8 um) and the reference mirror (L = 8 um), each the narrowest that meets its share. The mirror must also leave MR at least 30 mV between its diode and Rset with SET at the setting for 25 mA (1.23 V at ss_cold), so that the reference stays linear to the top of the sweep (fourth review, finding 18). AR drives MR into triode there, so a few tens of mV are enough.
#. The sense amplifier and AR, each the smallest input pair (L = 8 um) with loads and mirrors (L = 16 um) whose offset meets its share, and whose input pair, with its gates at COM, sits above its load diodes at every corner. AR's pfet mirror is kept at least 8 um wide, so that its output reaches MR's gate at ss_hot.
#. Rset, whose length centres the limit at 18.75 mA at tt. Its resistance at each corner comes from two lengths of each resistor in ngspice, because the combined models give 2083 Ohm/sq at tt (the plan's 2000 Ohm/sq was 4 % low) and ±15 % at the resistor corners.

The limit at a corner is predicted as (N + 1) k m Iref (1 + mirror error) / (1 + copy error), times the sense amplifier's and the error amplifier's systematic offset terms, with Iref moved by AR's systematic offset. Each drain-voltage error is read from the tables at the operating point. The copy error compares the copy at VDDG less V(D) with the pass device at VDDG, and the mirror error compares MR2 at VDDG less V(D) with the diode MR1. Each amplifier's systematic offset comes from the unequal drain voltages of its three mirrors, with its output at the voltage it must drive (the pass device's gate, the regulating gate, or MR's gate). MR's gate is read from a table whose body sits at the source, so AR's term leaves out MR's body effect. The sense ratio term holds the sense amplifier's offset only. The Kelvin lines' IR drop exists only after extraction, where the ``stage`` bench's ratio rows hold it, so it is not in the schematic's prediction. The mean of the copy and mirror errors at tt is folded into the limit through Rset's length, and only their spread over the corners counts against the share. The sigma of the limit is the root sum of squares of each matched group's (gm/ID) sigma(VT) from the Pelgrom fit, of each amplifier's input-referred offset over the sensed drop or over VSET, and of the kit's resistor mismatch (sw_mm of res_xhigh_po). The kit gives these devices no current-factor mismatch, and the fitted A_beta is not used.

When a share cannot be met, or a corner's limit leaves the window from the specification's 16 mA floor to the lower of its 24 mA ceiling and the plan's 22.5 mA settling ceiling, the command names the term and the corner, and writes nothing.

The sized design
----------------

``python -m skims size`` chose N = 100, k = 52, m = 5/7 (MD 7 fingers and each comparison device 5, of W 1 um and L 8 um), so (N + 1) k m = 3751.4. Rset is res_xhigh_po_1p41, 110.425 um long (163.2 kOhm at tt). The pass device has 52 fingers of W 4 um and L 4 um. The reference mirror is W 8 um, L 8 um. The sense amplifiers have a 56/8 um input pair with 16/16 um loads and a 2/16 um pfet mirror. AR has an 8/8 um pair with 4/16 um loads and an 8/16 um mirror.

Prediction against simulation
-----------------------------

The limits below are from ``signoff run signoff/limiter.toml`` on the schematic (``build/signoff/limiter/spec/values.csv``), and the comparison is ``python -m skims predictions``. The design is symmetric, so both directions gave the same figure at every corner.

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

Dynamics
--------

This step sizes the first compensation only. On the schematic the resistive step settles in 3.9 us to 6.8 us, and the current at 20 us and 120 us after the step equals the limit at 60 us to every printed digit, at every corner and in both directions. The peak reaches 6.3 to 9.0 times the limit for about 2 us, because the error amplifier's 4 uA output slews the gate and the Miller capacitor from VDDG. As the comparison node falls back from near VDDG, it pulls the gate down through the capacitor, and the current dips below the limit before it settles (to 9.4 mA at tt in a run on the first sizing). The capacitor preset, the comparison-node clamp, the take-over pull-down and the 10 mH step are the next step.

One run of the step bench at tt, both directions over 126 us each, took 20.5 s of wall time (20.2 s of CPU) on one core, model loading included. It was the sign-off run's own deck, rerun alone with ``ngspice -b`` while other work loaded the machine.
