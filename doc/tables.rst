Device tables and mismatch
==========================

Every sizing step in skims reads two things from simulation: tables of the g5v0d10v5 devices at every corner of the specification, and Pelgrom coefficients fitted to short mismatch runs. Both are rebuilt from the kit's models by ``make characterise`` (and by ``make test`` in CI), and nothing in them is typed in by hand. The corners come from ``signoff/limiter.limits.toml``.

Tables
------

``python -m skims tables`` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at the six corners of the specification, at L of 0.5, 1, 2, 4, 8 and 16 um and single-finger widths of 1 um and 8 um. The two longest lengths are for the limiter's mirrors and amplifier loads. Each device has the junction areas that the schematic gives a finger (0.29 um of diffusion on each side), its body on its source, and its own 0 V source in the drain, so the tabulated current is the drain terminal current.

.. list-table:: Table grid
   :header-rows: 1
   :widths: 20 80

   * - Axis
     - Points
   * - VGS
     - 0 V to 3.6 V in 10 mV steps
   * - VDS
     - 1 mV to 1 V at ten points a decade, then 0.25 V steps to 8 V (nfet) or 3.6 V (pfet)
   * - nfet polarity
     - both signs of VDS, with the gate and body referred to the source terminal
   * - pfet
     - VSG and VSD as positive numbers, current out of the drain

A table row holds ID, gm, gds and Cgg per um of width. ID and Cgg come from ngspice, while gm and gds are derivatives of the drain terminal current. We take them from the terminal current, not from the model's own ``gm`` and ``gds``, for two reasons. The model reports the intrinsic device inside its source and drain resistance, which is 7 % off at VGS = 3.3 V. Above about 4 V impact ionisation drives a current into the drain that leaves through the body, and at 8 V it sets the output conductance to 20 to 90 times the model's ``gds``. The body is tied to the source here, as it is in the switch, so ID includes that current and is not the source current. The regulating device at 6.6 V sits in that region.

gm is the central difference along the 10 mV gate grid. gds is not taken across the drain grid, because its steps of up to 0.25 V read 7 % to 12 % high at the knee between triode and saturation. Each drain point is swept a second time, 1 % further from zero (at most 1 mV), and gds is the difference of the two sweeps.

The negative half of the nfet table is the sensed device of the switch: MB conducts from COM to B with its gate at VDDG and B below COM. The gate and body stay referred to the source terminal (COM), as they are in the circuit. From about -0.5 V the drain junction conducts, and at -1 V its current is about 3.5 times the channel's (W = 1 um, L = 0.5 um, VGS = 3.3 V, tt). ID includes it, as the switch would see it too.

The tables are pandas frames pickled to ``build/tables/nfet_g5v0d10v5.pkl`` and ``build/tables/pfet_g5v0d10v5.pkl``. ``skims.tables.lookup`` interpolates one quantity linearly in VGS and VDS and refuses any point outside the grid, including |VDS| below 1 mV. Three views serve the sizing:

* ``ron_width``: Ron times W against VGS at a small VDS, for the pass devices.
* ``gm_over_id``: gm/ID against ID/W at one VDS, for the amplifiers and mirrors.
* ``vds_sensitivity``: S = (VDS/ID) dID/dVDS against VDS. A relative drain-voltage mismatch x between a sense finger and the main fingers gives a current ratio error of S x.

Results
~~~~~~~

Figures from ``python -m skims tables`` on this machine. Ron times W of the nfet at L = 0.5 um and W = 8 um, |VDS| = 10 mV:

.. list-table:: Ron times W (kOhm um), forward / reverse
   :header-rows: 1

   * - Corner
     - VGS 3.0 V
     - VGS 3.3 V
   * - tt, tt_3v0
     - 2.26 / 2.25
     - 2.12 / 2.11
   * - ss_hot
     - 3.21 / 3.19
     - 2.98 / 2.97
   * - ss_cold
     - 1.88 / 1.87
     - 1.76 / 1.76
   * - ff_hot
     - 2.91 / 2.90
     - 2.72 / 2.72
   * - ff_cold
     - 1.73 / 1.72
     - 1.64 / 1.63

The highest is ss_hot at 3.21 kOhm um, which agrees with the 3.2 kOhm um that the plan measured by hand before sizing. The device tables do not depend on the supply, so tt and tt_3v0 are equal.

The sensitivity S of the same device at VGS = 3.0 V is 0.99 to 1.00 at -50 mV and 0.98 to 0.99 at -100 mV over the six corners, and about 0.95 at +100 mV. In saturation (VDS = 2 V) it falls to 0.07 to 0.13. A saturation-only table would put the sense ratio error from a drain mismatch near zero, while the sensed device of the switch passes almost all of it into the ratio.

At 6.5 V and 25 uA/um (20 mA in 800 um) the table's output conductance gives 81 Ohm to 88 Ohm for the 800 um device over the corners, and 74 Ohm to 79 Ohm at 7 V. A separate operating-point run at tt, 6.6 V and 21.2 mA gives 77.6 Ohm. The plan quotes 32 Ohm to 53 Ohm for the same case, which the compensation sizing must check against these tables.

The peak gm/ID of the nfet at VDS = 2 V and tt is 18.2 V^-1 at L = 0.5 um and 22.8 V^-1 at L = 4 um, and 21.5 V^-1 and 21.2 V^-1 for the pfet.

Checks
~~~~~~

The tests rebuild both devices at tt for L = 0.5 um and W = 8 um and compare them with ``tests/cases/table_subset.csv``, a fixed subset of rows that ``python -m skims tables --subset tests/cases/table_subset.csv`` wrote. A second deck (``tests/cases/op_point.sp``) loads the kit's library directly and runs single operating points, with steps of 1 mV either side for gm and gds, at nine bias points of both devices: deep triode, the knee, saturation, one point in reverse and one at 6.5 V. The tests hold ID and Cgg within 1e-5 and gm and gds within 1 %. In the run that set these bounds the largest differences were 1.2e-6 for ID, 5e-8 for Cgg, 0.35 % for gm (nfet in reverse) and 0.19 % for gds (nfet at the knee).

Mismatch
--------

``python -m skims pelgrom`` measures pairs of devices at the tt corner with the kit's mismatch models (tt_mm). The grid is W of 0.5, 1, 2 and 4 um by L of 0.5, 1, 2 and 4 um, with 30 pairs of each. Every instance draws its own offsets, so one ngspice run holds all pairs of one length, and each run has a fixed seed of its own. Each device is swept in VGS at VDS = 0.1 V. Its threshold is found by linear extrapolation at the peak of gm, and its current factor from that peak.

For each geometry we take the sigma of the threshold difference of a pair and of the relative difference of the current factor. A least-squares fit through the origin gives A_VT and A_beta from sigma = A / sqrt(W L), and the residual of every geometry is written to ``build/pelgrom/fit.json``.

.. list-table:: Pelgrom coefficients at tt
   :header-rows: 1

   * - Device
     - A_VT (mV um)
     - From the kit (mV um)
     - A_beta (% um)
     - Largest residual
   * - nfet_g5v0d10v5
     - 12.37
     - 11.60
     - 0.121
     - +2.77 mV at W 0.5 um, L 0.5 um
   * - pfet_g5v0d10v5
     - 15.86
     - 16.97
     - 0.369
     - +3.32 mV at W 0.5 um, L 4 um

The kit gives these devices a threshold mismatch only. Each instance gets a ``delvto`` of sw_mm_vth0 / sqrt(W L), with sw_mm_vth0 = 8.2 mV um for the nfet and 12 mV um for the pfet in ``models_global.spice``. A pair therefore has sigma(dVT) = sqrt(2) sw_mm_vth0 / sqrt(W L). At W = 1 um and L = 0.5 um that is 16.40 mV for the nfet and 24.00 mV for the pfet. The fit gives 17.50 mV and 22.43 mV (ratios 1.067 and 0.935), and the command fails when a ratio falls outside 0.8 to 1.2. A factor of 2 or of sqrt(2) in the fit or in the hand calculation is caught. The kit has no current-factor term, so A_beta is only what the extraction couples in from the threshold shift through mobility degradation. It is small, but the sizing should not read it as a measured mirror mismatch.

The tables and the kit's figure together give the current mismatch of a single device as (gm/ID) sigma(VT). For W = 1 um and L = 0.5 um at VGS = 1.2 V and VDS = 1 V, the tables give gm/ID = 4.07 V^-1 at tt, so the current sigma is 4.07 x 8.2 mV / sqrt(0.5) = 4.7 %. The plan measured 5.2 % there with 30 samples, whose own sigma is about 13 % of the figure.

Run time
--------

``make benchmark`` builds both from scratch and prints the wall time of each. With four lengths in the tables and 8 ngspice runs side by side it took 59 s for the tables (12 runs) and 8 s for the fit (8 runs). Pinned to two cores with ``JOBS=2`` it took 121 s and 20 s. The tables now have six lengths, and one build of them with ``--jobs 6`` took 93 s while other simulations loaded the machine. ``make benchmark`` was not run again for six lengths. Each run spends about 5 s loading the kit's models.
