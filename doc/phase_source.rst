Phase source
============

``phase_source`` makes the converter's four interleaving clocks OUT0 to OUT3 at the design point's f (4.5 MHz) from VIN. It is built as a schematic (``skitile/phase_source.py`` and its templates) and as a layout of library cells (``skitile/phase_layout.py`` on the block engine ``skitile/compose.py``), and it is signed off as its own cell. Its clock rows are not met yet. On the extracted layout the ring runs from every start at every corner, at 7.0 MHz to 10.4 MHz against 7.2 MHz to 10.8 MHz, but at 27 C and 125 C some starts leave an output without two rising edges in the rows' window, and the phase source draws about three times its power budget. Every clock row stands in ``signoff/pending`` with its figure.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Use
   * - VIN
     - supply, 1.62 V to 1.98 V; also the n-well of every pfet
   * - GND
     - ground and substrate
   * - OUT0 to OUT3
     - Q0 OR Q0D, Q1 OR Q1D, NOT (Q0 AND Q0D) and NOT (Q1 AND Q1D), each through an inverter that drives the line to its cell

The top cell also labels R0, R2, the ring nodes O0 to O4, the flop outputs Q0, Q1, Q0D, Q1D, the bias lines VBP, VBN, VBNR, VG and the start-up node SU, so that benches can force or probe them.

Design
------

Reference. A weak-inversion beta multiplier: the pfet mirror ``mirror_p1_l0p5`` (1:1, fingers of 1 um at L = 0.5 um) feeds a diode nfet of 4 um / 1 um and a 16 um / 1 um nfet whose source sits on NR. The resistance from NR to GND is triode nfets: four in series of 0.84 um / 16 um with their gates on VIN, beside one of 0.84 um / 3 um whose gate is VG, the gate of a diode nfet that carries a copy of the reference current. The share of the two sets the current's trend with temperature: with the VG-gated nfet at 6 um the ring ran 1.31 times slower at tt, 125 C than at tt, -40 C, and at 3 um 1.18 times (the sizing history below). The start-up node SU is held up by a pfet and coupled to VIN, and pulls VBP down through a 2 um / 0.5 um nfet until the reference's own current, through VG, holds SU at GND.

Ring. Five stages, each of three current-starved inverters in a row (main, a sharpening one at twice its current and a final one at 10/7 of it), at 2f. Every starving device is built of fingers of 1 um at L = 0.5 um, as the mirror's are, so each copies the reference by its count of fingers alone: the supply devices of the main, sharpening and final inverters have 7, 14 and 10 fingers against the bias pfet's 4. Taps R0 and R2, two inverters each, buffer O0 and O2.

Flops. Four static flops of transmission gates: Q0 toggles on R0's rising edges, Q1 takes Q0 on R0's falling edges, Q0D and Q1D take Q0 and Q1 on R2's rising and falling edges. Logic runs at L = 0.25 um.

Layout. Every device is a ``Switch`` or ``Mirror`` library cell drawn without its own ring; the block engine places them in bands of rows, rings each row group with the guard-ring generator, and routes on met2 risers, met3 tracks and met4 stubs. The ring's five stages are interleaved (stage order 0, 4, 1, 3, 2 along the band), so that no ring node runs back across the band, and the ring nodes' tracks are drawn equally long. ``skitile.phase_layout.build`` tries eight floorplans and keeps the smallest. The cell passes drc, lvs and pex in ``signoff run signoff/skitile.toml --only drc,lvs,pex`` (2026-12-22, third sizing), at 7709 um2. Its four guard rings (two n rings tied to VIN around the pfet rows, two p rings tied to GND around the nfet rows) pass ``make check-rings`` (2026-12-22). The ring check reads the rings of one cell together: every transistor's diffusion lies inside a ring of the kind that ties its body (an nfet's inside a p ring, a pfet's inside an n ring), gate poly lies inside some ring, and no device reaches into a ring's tap without lying inside it. For a cell with one ring, as every library cell is, this is the rule that all its devices lie inside that ring.

Bench ``clock``
---------------

``benches/clock.sp`` loads each output with 30 fF and 150 um of 0.3 um met3 (about 48 fF in all), and runs 20 starts in one deck: the DC operating point, the ring forced all-high and alternating with the flops at their operating point, each of the 16 states of Q0, Q1, Q0D and Q1D with the ring at its operating point, and VIN ramped up from 0 V in 10 us with every net at 0 V. Each start runs for two periods of the slowest clock that the frequency row allows, 0.8 f, and the ramp start for that long after the ramp. ``skitile/clock.py`` measures, for each start, each output's and tap's last whole cycle within the window at VIN / 2, the four spacings from OUT0's rising edge, and the supply's power over OUT0's last period; it prints the worst of every start and fails when any start gives no measure.

In the first sizing, Newton's iterations, gmin stepping and source stepping did not converge on the ring's equilibrium at ss, -40 C or ss, 27 C (the only corners tried), through the gain of 15 inverters in the loop. ngspice then takes the last point of its transient operating point, which the bench runs for 100 ns from VIN at its full level, and the DC start is that point, a state of the running ring rather than its equilibrium. With the third sizing, Newton's iterations or gmin stepping found the operating point at all 15 corners in the run below, so the DC start there is the ring's equilibrium, from which it runs at every corner.

Run it with::

    signoff sim signoff/skitile.toml clock --corner tt_27

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Figure
     - Schematic, tt_27
     - Extracted, 15 corners
   * - ring (R0)
     - 30.2 MHz to 35.8 MHz
     - 7.02 MHz (ss_125) to 10.39 MHz (fs_n40)
   * - OUT0 to OUT3
     - 17.2 MHz to 17.5 MHz (start dc)
     - 4.18 MHz to 5.22 MHz at the four -40 C corners; down to 2.51 MHz (ff_125, start dc) in the first cycle after a start
   * - output duty
     - 57.0 % to 62.2 % (start dc)
     - 58.4 % to 61.0 % at -40 C; up to 74.5 % in the first cycle after a start
   * - spacing
     - 84.5 to 95.1 degrees (start dc)
     - 85.5 to 95.5 degrees at -40 C; 61.7 to 165.9 degrees in the first cycle after a start
   * - ring duty
     - 48.2 % to 53.1 %
     - 48.5 % to 52.3 %
   * - power
     - 45.6 uW to 51.2 uW
     - 32.5 uW to 36.4 uW at tt_27, 37.9 uW to 46.6 uW at ff_125
   * - starts with a figure
     - 8 of 20
     - all 20 at ff_n40, fs_n40, ss_n40 and tt_n40; 1 (sf_125) to 19 (ff_27) of 20 elsewhere

The extracted column is the post script's lines of every start that gave a measure in ``signoff sim signoff/skitile.toml clock -j 8`` (2026-12-22, third sizing). The ring runs from every start at every corner of that run: R0 rises at least three times within the window of every start. What fails is the window: at 27 C and 125 C the ring runs at 7.0 MHz to 9.2 MHz, and slower in its first periods after a start, so an output's second rise, or OUT0's return after OUT3, falls past 556 ns. Where a start does measure there, its one whole cycle holds the flops' first settling from the start's state, which gives the low frequencies, high duties and wide spacings above: in start dc at ff_125, OUT3 leaves its operating-point level upward within 1 ns, and the post script counts that as its first rise. The schematic column is the post script's lines in ``signoff sim signoff/skitile.toml clock --corner tt_27 --schematic`` (2026-12-22, third sizing). Without the extracted wiring the ring runs four times faster than on the layout, and in 12 of the 20 starts the flops do not settle into their order within the window: OUT0 of start flops_0000 rises at irregular intervals of 33 ns to 70 ns while R0 rises every 32 ns to 41 ns. From the DC start they run in order (17.2 MHz, spacing 84.5 to 95.1 degrees). The flops were not studied further at that rate, which the layout never reaches.

Sizing history
--------------

Three sizings were run on the extracted layout. The first two are recorded here because they show where the limits of the rows come from.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Sizing
     - First
     - Second
     - Third (built)
   * - supply fingers, main / sharpening / final
     - 10 / 5 / 20
     - 13 / 26 / 24
     - 7 / 14 / 10
   * - VG-gated resistor nfet
     - 0.84 um / 6 um
     - 0.84 um / 6 um
     - 0.84 um / 3 um
   * - ring (R0) over the 15 corners
     - 2.06 MHz to 4.40 MHz
     - 6.91 MHz (ss_27) to 11.03 MHz (fs_n40)
     - 7.02 MHz (ss_125) to 10.39 MHz (fs_n40)
   * - corners where every start measures
     - none
     - ff_n40, fs_n40, ss_n40, tt_n40
     - ff_n40, fs_n40, ss_n40, tt_n40
   * - power at tt_27
     - 12.0 uW (ramp start)
     - 27.0 uW to 35.7 uW
     - 32.5 uW to 36.4 uW

Each column is one run of ``signoff sim signoff/skitile.toml clock -j 8`` on the extracted layout (2026-12-22); the first sizing's figures are read from the ramp start's last periods, since no start gave a measure. The first sizing starved the sharpening inverter at half the main current, and its output node, with about 7 fF of extracted wiring, set the largest share of each stage's delay: the ring ran at a third of the schematic's frequency. The second raised the sharpening and final inverters' currents, which brought the ring near 9 MHz at tt_27 (6.93 MHz to 9.06 MHz over its starts) but left a spread of 1.60 between its slowest and fastest corners, against 1.5 for the row. The third halved the VG-gated resistor nfet's length, which flattened the temperature trend (1.18 from tt, -40 C to tt, 125 C, against 1.31) and let the supply fingers fall. Both the resistor's length and the fingers were chosen from transients of the extracted cell alone at seven corners, run outside the project, before each sizing's run above.

What remains. The ring's spread over corners (1.48) fits the row's 1.5 only with the centre exactly placed, and its first periods after a start are slower than its steady ones (149 ns against 132 ns for the first and the fourth at sf_27 from start flops_0000), so the outputs at 27 C and 125 C do not complete the measure in two periods of 0.8 f. The power comes from the extracted wiring: the starved inverters' inner supply nodes carry about 230 fF, the flops and output gates about 350 fF and the taps R0, R0B, R2 and R2B about 170 fF (Magic's extraction of the third sizing), all switching at 2f or f; the schematic's devices alone draw 45.6 uW to 51.2 uW, but at four times the frequency. The reference with its bias branches draws about 7.8 uW at tt_27 and 9.6 uW at ff_125 of its own: an operating point of the extracted cell with O0 held at GND, less the held stage's current into that source, run outside the project. Shorter wiring between each starved inverter's supply and input devices, which the block engine now routes through the row channels, is the next step for both.

Limits
------

- Every clock row (``clock_frequency`` to ``clock_power_hot``) is unmet on the extracted layout and stands in ``signoff/pending`` with its figure: the rows of duty, spacing and ring duty read within their limits wherever the outputs settle, but each fails at the corners where some start gives no figure.
- Device mismatch spreads the frequency far beyond the corners' range, because the reference's current follows the threshold mismatch of its small devices. Many mismatch samples at tt, 27 C run outside the frequency row's 20 %, and at the fastest of them the converter's efficiency with the clock falls below row b's 55 %. No row of this release holds the clock under mismatch.
- The phase source draws 32.5 uW to 36.4 uW at tt_27 and up to 46.6 uW at ff_125, about three times its budget.
- The sizing code still takes the plan's 20 % clock spread and 22 uW of clock at every corner (``plan:check:clock_into_sizing``).
- On the schematic, whose ring runs four times faster than the layout's, the flops lose their order in 12 of 20 starts.
- The bench's cost is on the compute budget page.
