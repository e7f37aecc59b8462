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
* **Columns.** The generator's source and drain columns are 0.23 um of M1. We draw 0.6 um of M1 over each column of a two-finger unit and 0.4 um over those of the sense and dummy units, and each column reaches its band through a 0.62 um patch with two columns of via1 cuts.
* **Straps.** Every row carries three M2 bands: A above the centre, COM in the middle and B below. The A and B bands of every row run as wide as the sense row's, so that every stripe lands on them. Stripes of M3 with M4 on top run vertically, alternating A and B, and end on the A bus at the top or the B bus at the bottom. Each bus is 12 um of M4 with M3 underneath, joined by via3 between the stripes, and the M3 under the A bus is cut around the Kelvin lines.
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
     - 5.81
     - 5.81
     - 0.28
     - 0.65
   * - tt_3v0
     - 6.16
     - 6.16
     - 0.26
     - 0.59
   * - ss_hot
     - 8.49
     - 8.49
     - 0.18
     - 0.37
   * - ss_cold
     - 5.21
     - 5.21
     - 0.29
     - 0.74
   * - ff_hot
     - 7.31
     - 7.31
     - 0.23
     - 0.48
   * - ff_cold
     - 4.62
     - 4.62
     - 0.34
     - 0.89

The internal rows allow 9.5 Ohm and +-2 %. Over 40 mismatch samples at tt_3v0 the ratio error runs from -0.05 % to 0.50 % (A to B) and from 0.17 % to 1.08 % (B to A), with a sigma of about 0.14 % and 0.15 %. The schematic alone gives 5.22 Ohm at tt, so the metal and contacts add about 0.6 Ohm. Before the metal was widened for its current ratings (next section) the same rows gave 6.01 Ohm at tt and ratio errors of -0.35 % (A to B) and 0.05 % (B to A).

One ``stage`` run on the extracted netlist takes about 5 s on one core, most of it loading the kit's models.

Current ratings
---------------

``python -m skims metal``, which ``make layout`` runs after the GDS is written, holds every piece of metal and every via array that carries load current to the current ratings of the kit. These are the average and RMS figures of the technology LEF of the kit's sky130_fd_sc_hd library under PDK_ROOT, read at each run. The LEF gives an average and an RMS figure per um of width for each metal, and an average figure per cut for each via. The continuous current is the specification's highest limit (24 mA), and it is held to the average figure. The peak is 160 mA, which the step of the specification drives through the switch (8 V into 50 Ohm) until the loop takes over, and it is held to the RMS figure. A cut has no RMS figure in the kit, so the peak through a via array is held to its average figure as well, which is the stricter of the two.

The currents come from the layout's own geometry (``build/layout/power_stage.metal.json``, written by ``python -m skims layout``):

* Every finger carries the load current over the 100 main fingers, the sense fingers included.
* A drain column carries its fingers. A shared source column passes the current of its MA finger straight on to its MB finger through the diffusion, so only the two source columns at the ends of a row carry a finger each, and the COM band carries the running sum along the row.
* Each drain column feeds the nearest via2 array on its band, and the band carries what its columns send sideways.
* A stripe is solved as two resistive lines, M3 and M4, joined by its via3 cuts (the LEF's 0.047 Ohm per square and 3.41 Ohm per cut). Current enters M3 at each band it crosses and leaves where a layer lies on its bus.
* Each layer of a bus is rated for the whole net, because the limiter's layout may tap the bus at one end.

The table gives the item of each kind that comes closest to its rating. The full list of 447 items is written to ``build/layout/metal.txt``.

.. list-table:: Worst item of each kind, from ``python -m skims metal`` in ``make test``
   :header-rows: 1

   * - Item
     - Layer
     - Width or cuts
     - At 24 mA
     - Average rating
     - At 160 mA
     - RMS rating
   * - Drain column of a two-finger unit
     - met1
     - 0.6 um
     - 0.80 mA/um
     - 2.8 mA/um
     - 5.33 mA/um
     - 6.1 mA/um
   * - A or B band
     - met2
     - 3.05 um
     - 0.31 mA/um
     - 2.8 mA/um
     - 2.10 mA/um
     - 6.1 mA/um
   * - B stripe next to the Kelvin lines, M3 part
     - met3
     - 2.5 um
     - 1.77 mA/um
     - 6.8 mA/um
     - 11.79 mA/um
     - 14.9 mA/um
   * - A or B bus, whole net
     - met4
     - 12 um
     - 2.02 mA/um
     - 6.8 mA/um
     - 13.47 mA/um
     - 14.9 mA/um
   * - XA or XB Kelvin line
     - met3
     - 2 um
     - 0.12 mA/um
     - 6.8 mA/um
     - 0.80 mA/um
     - 14.9 mA/um
   * - mcon of a drain column
     - mcon
     - 22 cuts
     - 0.022 mA
     - 0.36 mA
     - 0.145 mA
     - none
   * - via1 of a source column at a row end
     - via1
     - 6 cuts
     - 0.040 mA
     - 0.29 mA
     - 0.267 mA
     - none
   * - via2 from a band to a stripe
     - via2
     - 42 cuts
     - 0.046 mA
     - 0.48 mA
     - 0.305 mA
     - none
   * - via3 of a stripe
     - via3
     - 882 cuts
     - 0.009 mA
     - 0.48 mA
     - 0.062 mA
     - none

The kit states its ratings at a junction temperature of 90 C, while the hot corner of the specification is 125 C. The kit gives no derating, so none is applied. At 24 mA no item uses more than 30 % of its average rating, and at 160 mA the via1 of a row-end source (92 %), the bus (90 %) and the drain columns (87 %) come closest to theirs. The LEF rates neither li1 nor licon, so the contacts from the diffusion to li1 are not checked. A drain column has 23 licon cuts, which carry 0.14 mA each at the peak.

The first version of the check found the layout over its ratings, and the layout was changed in three places. The drain and source columns were the generator's 0.23 um of M1, which the peak loads to 13.9 mA/um. The A and B bands of the rows beside the sense row stopped short of the outer stripes, so the stripes next to the Kelvin lines carried up to 61 mA. With the bands widened the worst stripe still carries 54 mA. Where a stripe ends on a bus of M4 alone, its M4 takes 37 mA of that at the bus edge, which is 99 % of its rating. The M3 under each bus brings that to the 79 % of the table.
