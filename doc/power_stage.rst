Power stage
===========

The power stage is the switch itself: MA and MB, two nfet_g5v0d10v5 devices back to back with a common source (COM), and the sense devices SA and SB that copy them. Each main device is 100 fingers of 8 um at L = 0.5 um (800 um), and each sense device is one finger of the same size, so the sense ratio N is 100. The sizes come from ``design/power_stage.json``, which is a first cut written by hand until the sizing step writes it.

A sense device shares its gate and its outer terminal with the main device it copies, and its third terminal (XA or XB) is held at COM by a sense amplifier outside this cell. With both gates at VDDG the sensed device sits in deep triode, so the sense current is the main current divided by N as long as XA or XB really sits at the potential of the main fingers' sources.

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 12 78

   * - Port
     - Layer
     - Description
   * - A
     - met4
     - drain of MA and SA, bus along the top edge
   * - B
     - met4
     - drain of MB and SB, bus along the bottom edge
   * - GA
     - met3
     - gate of MA and SA, line on the left
   * - GB
     - met3
     - gate of MB and SB, line on the right
   * - XA
     - met3
     - source of SA, Kelvin line from the sense finger
   * - XB
     - met3
     - source of SB, Kelvin line from the sense finger
   * - COM
     - met3
     - common source and substrate, Kelvin line from the sources next to the sense fingers
   * - VDDG
     - met1
     - n-well collector ring

Schematic and netlist
---------------------

``python -m skims schematic`` writes ``xschem/power_stage.sch`` and its symbol from the parameter file, and xschem netlists the schematic for LVS. MA and MB are single fingers with ``mult`` set to the finger count, because Magic extracts every finger as a device of its own and the comparison merges parallel devices. The shorted dummies (MDA and MDB) sit beside each sense finger.

Layout
------

``skims/layout/units.tcl`` asks Magic's generator for two cells: a two-finger unit (source, gate, drain, gate, source) and a one-finger unit. ``python -m skims layout`` places them with klayout.db and draws everything else.

* **Array.** Five rows of 20 two-finger units. MA and MB units alternate along a row, and the rows alternate which device comes first. Neighbouring units overlap on their shared source column, so a row is one continuous diffusion and the load current goes from an A drain through the shared source straight into a B drain without crossing any metal.
* **Sense fingers.** The middle row is split in two and holds dummy, SA, dummy, dummy, SB, dummy between the halves. Each of these is an island of its own, so the sense sources never touch COM diffusion.
* **Gates.** MA and SA are contacted at the top of each row and MB and SB at the bottom, each onto an M1 bus that runs to the gate line on its side.
* **Straps.** Every row carries three M2 bands: A above the centre, COM in the middle and B below. Stripes of M3 with M4 on top run vertically, alternating A and B, and end on the A bus at the top or the B bus at the bottom.
* **Kelvin lines.** In the middle row the COM band is cut around the sense islands. The pieces under XA, the dummies and XB go straight up on M3 through a channel kept free of stripes. The COM line also joins the COM bands of the two rows above it, so it samples the sources beside the sense fingers and carries no load current.
* **Substrate.** A p+ guard ring on COM surrounds the array and tap strips run between the rows into it, so every nfet diffusion lies within 15 um of a substrate tap. An n-well collector ring on VDDG surrounds the guard ring. The whole cell is under the HV marker.

Results
-------

Figures from ``signoff run signoff/limiter.toml`` (``make test``) on the extracted netlist with rc parasitics, read from ``build/signoff/limiter/spec/values.csv``. The extracted cell has 206 devices.

.. list-table:: On resistance at 1 mA and sense ratio error at 20 mA, both gates at VDDG
   :header-rows: 1

   * - Corner
     - Ron A to B (Ohm)
     - Ron B to A (Ohm)
     - Ratio error A to B (%)
     - Ratio error B to A (%)
   * - tt
     - 6.01
     - 6.01
     - -0.35
     - 0.05
   * - tt_3v0
     - 6.37
     - 6.37
     - -0.34
     - 0.02
   * - ss_hot
     - 8.70
     - 8.70
     - -0.27
     - -0.02
   * - ss_cold
     - 5.42
     - 5.42
     - -0.39
     - 0.06
   * - ff_hot
     - 7.51
     - 7.51
     - -0.28
     - 0.01
   * - ff_cold
     - 4.82
     - 4.82
     - -0.42
     - 0.10

The internal rows allow 9.5 Ohm and +-2 %. Over 40 mismatch samples at tt_3v0 the ratio error runs from -0.64 % to -0.10 % (A to B) and from -0.40 % to 0.51 % (B to A), with a sigma of about 0.14 % in both directions. The schematic alone gives 5.22 Ohm at tt, so the metal and contacts add about 0.8 Ohm.

One ``stage`` run on the extracted netlist takes about 5 s on one core, most of it loading the kit's models.

Open items
----------

The straps are sized with electromigration figures that are estimates, not the kit's (0.65 mA/um on M1 and M2, 1.5 mA/um on M3 and M4). At the 24 mA limit the stripes carry 0.96 mA/um, but the 160 mA peak of the step, which lasts until the loop takes over, reaches 6.4 mA/um, and the generator's 0.23 um M1 finger columns carry about 2 mA/um at 24 mA. Both stand in ``signoff/pending``.
