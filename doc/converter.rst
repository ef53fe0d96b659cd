Converter cell
==============

``converter_cell`` is one cell of the 1/3X subtraction-mode converter, with its flying capacitors, its eight switches, the non-overlap generator that turns the cell's interleaving input into two phases, and a break-before-make driver for each switch. The 4-cell converter will hold four copies, 90 degrees apart, around a shared C_L. This release has the cell's schematic only. It is rendered by ``skitile/converter.py`` from the design point in ``skitile/data/design_point.toml`` (the converter sizing datasheet) and from the driver sizes in that file. Every device is an instance of a library cell: a switch or a capacitor stack. ``make build`` writes the netlist to ``build/spice/converter_cell.spice``.

Ports
-----

====  =========  ==========================================================================
Port  Direction  Function
====  =========  ==========================================================================
IN    input      interleaving signal on VIN and GND, high for phase 1 (0.6 of the period)
VIN   supply     input, 1.62 V to 1.98 V, which also supplies the logic and the drivers
VOUT  output     output, about VIN/3 less the drop across the output resistance
GND   supply     ground, the substrate and every nfet's body
====  =========  ==========================================================================

The benches probe these inner nets by their schematic names: C1T, C1B, C2T and C2B (the flying capacitors' nodes), G1 to G8 (the switch gates) and P1, P1B, P2 and P2B (the phases).

Power stage
-----------

C1 and C2 are each one ``capstack_fly`` array of 5 x 5 units of 30 um (215.7 pF at 0.6 V, tt, 27 C), with the MOS gates on the top node and the n-well on the bottom node. The switch cells are ``Switch.sized`` at the design point's widths, all at L = 0.15 um.

======  ================  ==============  ===========  ======  ============
Switch  Cell              Connects        Body         Phase   Driven from
======  ================  ==============  ===========  ======  ============
S1      ``switch_p28p2``  VIN and C2T     VIN          1       P1B
S2      ``switch_p44p9``  C2T and C1T     C2T          2       P2B
S3      ``switch_n21``    C2B and VOUT    GND          1       P1
S4      ``switch_n18p8``  C2B and GND     GND          2       P2
S5      ``switch_n18p8``  C2B and C1T     GND          never   gate on GND
S6      ``switch_n21``    C1T and VOUT    GND          1       P1
S7      ``switch_n15p3``  C1B and GND     GND          1       P1
S8      ``switch_n25p8``  C1B and VOUT    GND          2       P2
======  ================  ==============  ===========  ======  ============

S5 belongs to the 1/4X mode of the next release. It is drawn at S4's width, and its gate is tied to GND.

Phases and drivers
------------------

The non-overlap generator is a pair of cross-coupled NOR gates. Phase 1's gate takes the inverted input and phase 2's gate takes the input, and each takes the other phase back through two delay inverters at L = 0.5 um, so a phase rises only after the other phase has been low for the delay. Each NOR output drives an inverter, which gives the complement (P1B, P2B), and a second inverter gives the phase itself (P1, P2). The nfet switches' drivers take P1 or P2, and the pfet switches' drivers take P1B or P2B, so S1 and S2 switch one inverter earlier than the nfet switches of their phase.

Each driver has two inverting stages. In the last stage, a dead-time device M_D at L = 0.5 um is in series with the device that turns the switch on, and its gate is tied to the rail that keeps it on. The switch therefore turns off through a full-strength device and turns on through M_D, whose current sets the slope of the turn-on edge. All logic and driver devices other than M_D have L = 0.25 um, which leaks far less at 125 C than 0.15 um.

.. list-table::
   :header-rows: 1

   * - Driver
     - First stage, n / p
     - Last stage, pull-up
     - Last stage, pull-down
     - M_D
   * - S1
     - 0.84 / 1.68 um
     - 5.0 um
     - 1.0 um
     - nfet, 1.0 um, L = 0.5 um
   * - S2
     - 0.84 / 1.68 um
     - 8.0 um
     - 1.5 um
     - nfet, 1.5 um, L = 0.5 um
   * - S3, S4, S6, S7, S8
     - 0.84 / 1.68 um
     - 1.5 um
     - 2.0 um
     - pfet, 1.5 um, L = 0.5 um

The generator's NOR gates have nfets of 0.84 um and pfets of 3.36 um. Its input inverter and complement inverters are 0.84 / 1.68 um, and the inverters that drive P1 and P2 are 1.68 / 3.36 um. Every width is a total over two fingers.

The cell holds 252 devices in 22 library cells. ``make trace`` lists each device with its path and the library cell that holds it, and fails on any device that is not in a library cell. ``tests/test_trace.py`` runs the same check, compares its count with one made from the design point, and checks it against a small cell counted by hand and against seven planted faults.

Bench cell
----------

``benches/cell.sp`` runs one cell with its interleaving input from a pulse source at the design frequency (4.5 MHz) and 0.6 duty, one ``capstack_load`` array as C_L (a quarter of the design's C_L, 69.0 pF), a load of 0.125 mA and VIN = 1.8 V. The run starts near the loaded steady state, lets three periods pass and measures over the next three whole periods, which it finds from the input's rising edges. ngspice's ``meas`` gives VOUT, the efficiency and the ripple. The post script ``python -m skitile.waveforms`` reads the raw file with spicelib and gives the efficiency by numpy integration over the same window, the absolute relative difference of the two, and the least gate non-overlap of each of the 12 pairs of a phase-1 switch (S1, S3, S6, S7) and a phase-2 switch (S2, S4, S8) on both edges. A switch counts as on from the moment its gate leaves its off rail by 10 % of VIN until it returns within 10 %.

You run it with

    signoff sim signoff/skitile.toml cell --schematic

which runs the three corners of the cell's rows (tt_27, ss_125 and ff_125), or with ``--corner`` for others. The rows ``cell_vout``, ``cell_efficiency``, ``cell_nonoverlap`` and ``cell_efficiency_agreement`` hold rows a, b and d and the agreement row for one cell. They stand in ``signoff/pending`` until the cell has a layout, and ``signoff run`` reports them as met on the schematic.

The figures below come from ``signoff sim signoff/skitile.toml cell --schematic`` at all 15 corners, on the design point of this release. The efficiency holds the cell's own phases and drivers and no phase source, and the schematic holds no n-well junction, so it lacks the bottom-plate loss.

=======  ======  ==========  ======  ===========  =============================
Corner   VOUT    Efficiency  Ripple  Non-overlap  Least pair
=======  ======  ==========  ======  ===========  =============================
tt_27    0.5762  88.42 %     56.5    432 ps       S8 off, then S1 on
tt_n40   0.5763  88.64 %     56.4    406 ps       S8 off, then S1 on
tt_125   0.5752  87.69 %     57.7    460 ps       S8 off, then S1 on
ss_27    0.5738  88.12 %     56.2    498 ps       S8 off, then S1 on
ss_n40   0.5729  88.19 %     55.9    470 ps       S8 off, then S1 on
ss_125   0.5730  87.64 %     57.1    536 ps       S8 off, then S1 on
ff_27    0.5786  88.67 %     57.0    378 ps       S8 off, then S1 on
ff_n40   0.5789  88.96 %     56.7    348 ps       S8 off, then S1 on
ff_125   0.5756  86.71 %     57.9    404 ps       S8 off, then S1 on
sf_27    0.5752  88.29 %     56.6    439 ps       S8 off, then S1 on
sf_n40   0.5729  88.17 %     56.5    429 ps       S8 off, then S1 on
sf_125   0.5750  87.89 %     57.3    462 ps       S8 off, then S1 on
fs_27    0.5766  88.35 %     56.6    427 ps       S8 off, then S1 on
fs_n40   0.5777  88.78 %     56.3    398 ps       S8 off, then S1 on
fs_125   0.5750  87.24 %     58.2    467 ps       S8 off, then S1 on
=======  ======  ==========  ======  ===========  =============================

VOUT is in V and the ripple in mV, peak to peak. The efficiency by numpy agrees with ngspice's within 0.015 % at every corner. Rows a, b and d hold for one cell at every corner, and the non-overlap meets the design target of 400 ps at tt, 27 C. The least pair is always S1's turn-on after a phase-2 nfet turns off, because S1's driver takes P1B, which moves one inverter before P1. VOUT drifts by at most 0.015 mV between the first and the last measured period.

Against the sizing
------------------

The sizing code's prediction for one cell (``sizing.cell_prediction``) takes a quarter of the converter's input power without the phase source, at the nominal clock. At tt, 27 C:

=================================================  =======  ==========
Source                                             VOUT     Efficiency
=================================================  =======  ==========
bench cell, schematic                              0.5762   88.42 %
sizing, switches extracted with "rc" (the design)  0.5642   78.61 %
sizing, switches extracted with "c"                0.5667   78.95 %
sizing, "rc", without the bottom plate             0.5642   88.06 %
sizing, "c", without the bottom plate              0.5667   88.44 %
schematic with VOUT held by a source               0.5697
=================================================  =======  ==========

The bench reads 12.0 mV above the sizing's VOUT, and the difference has three parts:

- 2.5 mV is the switches' wiring and contacts. The sizing uses the "rc" extraction, which also counts each contact twice (the switch datasheet), and the schematic holds neither.
- 3.0 mV is the sizing's R_out. ``make cell-stiff-output`` holds VOUT at 0.56 V and 0.58 V with a source and reads 164.9 uA and 82.5 uA out of the cell, so the cell's output resistance is 242.8 Ohm (60.7 Ohm for four cells) and its open-circuit voltage 0.6000 V. That gives 0.5697 V at 0.125 mA, against the 66.7 Ohm and 0.5667 V of the sizing's sqrt(R_SSL^2 + R_FSL^2) with the "c" switches.
- 6.5 mV comes from the ripple. With a quarter of C_L, VOUT swings by 56 mV, and the flying capacitors take their charge from VOUT near the low end of that swing, so the mean of VOUT lies above the level that sets the transfer. The 4-cell converter's ripple is about a quarter of one cell's, so its VOUT will lie nearer the held-output figure.

The efficiency differs by 9.8 points, and 9.6 uW of the cell's input power is the bottom plate, which the schematic lacks. Without it the sizing gives 88.06 % with the "rc" switches and 88.44 % with "c", within 0.4 points of the bench. The bench draws 81.5 uW, which is 1.4 uW more than the sizing's 75.0 uW transferred and 5.1 uW of gate drive. The sizing takes the drivers' gate capacitance as half of the switches' own, and the non-overlap generator and the drivers' first stages use more than that. The higher VOUT makes up for it. ``tests/test_converter.py`` runs the bench at tt, 27 C and holds it within 10 mV and 3 points of the sizing on the same terms ("c" switches, no bottom plate), and shows that the sizing's R_out doubled or its gate drive tripled would fall outside.

Ripple for the sizing
---------------------

The sizing code takes its ripple from this bench. ``make characterise-cell`` runs the bench on the schematic at the design point's slowest clock (3.6 MHz) at the 15 corners and their 15 crossings with the kit's low capacitance, and writes ``skitile/data/cell_table.csv``. For each record the code takes one cell's ripple over I_cell / (f C_L,cell), and a quarter of it stands for the four cells 90 degrees apart, as the impulse model of the transfers gives at a duty of 0.6. The largest of these factors over the records is 0.0360, at sf_n40_caplow (72.6 mV for one cell), against the plan's survey figure of 0.135, so the measured ripple is about a quarter of the survey's.

The design point and the cell table depend on each other, so both were remade in turn until the point stopped moving: from 6.25 MHz with C_L of four 7 x 3 arrays (the survey formula) to 5.5 MHz and 4 x 3, 5 MHz and 5 x 2, and 5 MHz and 3 x 3. At that point the bench's window moved from after the first period to after the third, because the flying capacitors had not settled, and one cell's ripple at tt, 27 C fell from 51.7 mV to 47.0 mV. The point then moved to 4.75 MHz and 4 x 2, and to 4.5 MHz and 4 x 2, where it stayed. ``tests/test_converter.py`` checks that the committed table was made at the committed point. A smaller C_L lowers the measured factor, because the flying capacitors then hold a larger share of the output's capacitance, and the code scales the ripple as 1 / C_L from the measured point, which reads high for a smaller array.

Known limits
------------

- The schematic has no layout yet, so no figure holds wiring, contacts or the arrays' wells. The bottom plate alone takes about 10 points of efficiency (the sizing's 78.6 % at tt, 27 C).
- The cell bench's VOUT reads about 6 mV high next to a stiff output, because of its 56 mV ripple. The 4-cell converter's bench steady gives the figure that counts.
- The factor of a quarter from one cell's ripple to four cells' comes from the impulse model, not from a run of four cells. The bench steady measures row c.
- The least non-overlap is set by the one-inverter lead of the pfet drivers' inputs. It is 348 ps at ff_n40, and mismatch has not been run (row d's 40 samples belong to the bench nonoverlap).
- With M_D at L = 0.5 um, an nfet switch's gate takes 0.92 ns to 1.07 ns from 10 % to 90 % of VIN as it turns on at tt, 27 C, and S1's and S2's take 0.45 ns and 0.22 ns. At 4.5 MHz that is about 1 % of phase 2, which the sizing's 0.4 ns of non-overlap does not count. Every switch turns off within 0.16 ns.
- The non-overlap rests mostly on the generator's feedback delay, not on M_D. Bench cell with S1's M_D at L = 0.15 um, in a netlist edited by hand, read 326 ps at ff_n40 and 405 ps at tt_27, so the planned fault of one shortened dead-time device is not expected to fail row d.
- S1, the drivers on VIN and the logic see the full VIN, up to 1.98 V, above the models' 1.95 V. The stress check is not built yet.
