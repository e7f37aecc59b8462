The published design beside ours
================================

The closest published limiter is the gate driver of "Integrated bidirectional high-voltage analog switch with current limiting and galvanic isolation" (section 3.4). A SenseFET copies the switch current at 1/1000, the copy is divided by 4 again and forced into the drain of an nfet comparison device. An amplifier copies the setting Vreg onto a 50 kOhm resistor, and a mirror of ratio 1 returns that current into a diode-connected nfet whose gate biases the comparison device. A second amplifier compares the drain of the comparison device with the drain of the diode and drives the common gate of both switch transistors. The limit is therefore Vreg x 4000 / 50 kOhm, and 1.25 V gives 100 mA (equation 3.3). The driver runs from a 4.7 V secondary supply, and the switch has an on resistance of 4.1 Ohm (section 3.2).

Ours works the same way at a smaller scale. AR copies SET onto Rset, the reference mirror returns Iref into MD, and the comparison device MCA (or MCB) is m times as wide as MD. Each sense path copies the current of its sense device at 1/k into the comparison node, and the load carries N + 1 sense currents, so the limit is (N + 1) k m VSET / Rset. The supply is VDDG, 3.0 V to 3.3 V above COM, and the nominal setting is 0.80 V.

``make published`` recomputes both sets of arithmetic, reads the sweep bench of a sign-off run and draws the two limit-against-setting curves on normalised axes. It runs ``python -m skims published --runs build/signoff/limiter/spec/sweep --out build/published/published.png``, which reads ``design/limiter.json`` for N, k, m, Rset and VSET, and the ``sweep_curve.txt`` and printed figures of every corner folder of the sweep.

Ratio and reference
-------------------

Our column is the committed ``design/limiter.json`` at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - Published
     - Ours
   * - Sense ratio
     - 1000
     - N + 1 = 101
   * - Further division
     - 4
     - k = 52
   * - Mirror into the comparison device
     - 1
     - m = 0.71429
   * - Total ratio
     - 4000
     - 3751.4
   * - Resistor
     - 50 kOhm
     - Rset, 163.2 kOhm
   * - Nominal setting
     - 1.25 V
     - 0.80 V
   * - Reference current
     - 25 uA
     - 4.90 uA
   * - Limit from the arithmetic
     - 100 mA
     - 18.39 mA
   * - Limit simulated
     - 101.5 mA (24 V into 50 Ohm)
     - 18.73 mA (8 V into 50 Ohm, tt)
   * - Supply
     - 4.7 V
     - VDDG, 3.3 V (3.0 V at tt_3v0, ss_hot and ss_cold)

Our arithmetic comes out 2.0 % below the 18.75 mA nominal limit, and that is intended. The sizing chooses Rset so that its predicted limit at tt, which contains the drain-voltage errors of the copy and of the reference mirror, lands on 18.75 mA. The arithmetic row leaves those errors out. Both curves are normalised to the arithmetic limit at the nominal setting (100 mA and 18.39 mA), so each design's ideal line passes through 1 at its own nominal setting.

Limit against setting
---------------------

.. figure:: published.png
   :width: 100 %

   Limit against setting on normalised axes. Made by ``make published PUBLISHED_PLOT=doc/published.png`` from the sweep bench of the ``signoff run`` of this change. The published curve is equation 3.3 up to its knee. Its rise from the knee to the plateau is a sketch, because the source describes that part only as growing exponentially.

The published limit is linear up to about 4.3 V and then grows steeply until only the switch resistance and the load hold the current. With 24 V into 50 Ohm that plateau is 24 V / 54.1 Ohm, 444 mA or 4.4 times the arithmetic limit. The diode-connected nfet of the reference runs out of headroom near its supply, so the comparison device is forced into triode and the limit is released. The same mechanism gives both the end of the linear range and the release.

Our sweep runs SET from 0 to VDDG with an 8 V source into 50 Ohm, A to B. Below the knee the limit follows the line. Above it the reference runs out of headroom, and left to itself the limit would rise only 1.3 to 2.0 times by the time SET reaches VDDG. When SET comes within about 0.85 V to 1.2 V of VDDG, the release detector switches off both sense paths, so neither error amplifier pulls its gate down, and the current jumps to 8 V / (50 Ohm + Ron), about 145 mA or 7.9 times the arithmetic limit at tt. The sweep bench prints the knee, where the limit leaves its straight line, and the release, where the limit passes 100 mA.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Knee
     - Release
     - Limit at 0.80 V
   * - Published, 4.7 V
     - 4.3 V (0.915 of the supply)
     - not given in numbers
     - 100 mA by equation 3.3
   * - tt, 3.3 V
     - 1.59 V (0.483 of 3.3 V)
     - 2.24 V (0.678)
     - 18.73 mA
   * - tt_3v0, 3.0 V
     - 1.35 V (0.450 of 3.0 V)
     - 1.97 V (0.657)
     - 18.67 mA
   * - ss_hot, 3.0 V
     - 1.40 V (0.466 of 3.0 V)
     - 2.10 V (0.700)
     - 16.19 mA
   * - ss_cold, 3.0 V
     - 1.33 V (0.443 of 3.0 V)
     - 1.83 V (0.610)
     - 16.18 mA
   * - ff_hot, 3.3 V
     - 1.59 V (0.482 of 3.3 V)
     - 2.43 V (0.736)
     - 22.07 mA
   * - ff_cold, 3.3 V
     - 1.57 V (0.475 of 3.3 V)
     - 2.16 V (0.653)
     - 22.14 mA

The knee and the release are given as fractions of each corner's own VDDG. The report names the corner with the lowest knee, where the linear range is shortest, and the corner with the highest release, where the least room is left below VDDG for SET tied to VDDG to switch the limit off.

Our knee comes much earlier as a fraction of the supply. VSET, the saturation voltage of MR and the VSG of the pfet diode must all fit below VDDG, and at ss_cold and 3.0 V the pfet diode alone needs about 1.4 V. The design review placed the end of the linear range near 1.43 V at ss_cold, about 0.48 of VDDG, which is why the nominal setting is 0.80 V and not 1.00 V. The sweep bench puts it at 1.33 V there, above the 1.23 V that 25 mA needs.

Below about 0.33 V of SET our limit leaves its line at five corners (up to 17.4 mA at 0.16 V and tt, where the line gives 3.8 mA), and at ss_cold and ff_cold the switch can be fully on with no limit, because each idle loop clamps its comparison node at a fixed level that lies above V(D) once Iref is small. The source describes its own curve as perfectly linear up to about 4.3 V. This stands open in ``signoff/pending`` (``skims:review:low_setting``), and it is why our ``linearity_pct`` reads 5.6 % to 97 % at five corners and 0.04 % at ss_hot.

Load regulation
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - Published
     - Ours
   * - Condition
     - setting 1.25 V, load supply above the 4.7 V supply
     - SET 0.80 V, 50 Ohm, 2 V and 8 V across the switch
   * - Change of the limit
     - +1.5 % at 24 V (5.1 times the supply)
     - +0.0012 % (ss_cold) to +0.0034 % (ff_hot)
   * - Worst case
     - +39 % at 200 V across a shorted load (43 times the supply)
     - 8 V is the highest drain voltage (2.4 times VDDG at 3.3 V, 2.7 times at 3.0 V)

Note that the two rows measure different things. The published figures are the limit against its programmed 100 mA at one load voltage, while ours is the change of the limit between 2 V and 8 V across the switch at one setting.

Why ours differs
----------------

The published design senses the device that saturates. Its SenseFETs meet the switch through virtual shorts, which cannot follow a drain above the 4.7 V secondary supply, so the sense device does not see the drain voltage of the main device and channel-length modulation goes uncompensated. The limit then rises with the load voltage.

We sense the device that stays in triode (see the architecture, "Which device regulates"). For A to B, GA is pulled down and MA takes the voltage, while GB stays at VDDG and MB conducts in reverse with B as its source. SB shares GB and B with MB, and AB holds its third terminal at COM, so SB sees exactly the terminal voltages of MB, and none of its terminals leaves the low-voltage range. The voltage across the switch then reaches the limit only through the output resistance of the regulating device, and the main ratio error left is the offset of the sense amplifier over the sensed drop. Driving the two gates separately also keeps the triode device at a drop of tens of mV, where a common gate would leave it at 0.3 V to 0.5 V and forward-bias the junction of B to the substrate at ff and 125 C.

The published release is a by-product of its knee. Ours is not, because our reference does not release the limit by itself. With SET at VDDG, MR falls into triode, Iref settles near (VDDG - VSG) / Rset, and the limit rises only 1.3 to 2.0 times. We therefore release the limit with an explicit detector that watches SET. When SET comes within about 0.85 V to 1.2 V of VDDG (the pfet threshold of the corner), it switches off both sense paths, so neither error amplifier pulls its gate down, both gates stay at VDDG and the switch behaves as a resistor. The detector has hysteresis, so a slow SET does not chatter, and its threshold sits above the end of the linear range at every corner. Tying SET to VDDG is the documented way to switch the limit off.

What was run
------------

The arithmetic comes from the committed design file and the source. The sweep figures, the load regulation and the plot come from the sweep bench of the ``signoff run`` of this change on the schematic, read by ``make published``. ``tests/test_published.py`` checks the command against made-up curves in ``tests/cases/published_sweep``.
