Phase source
============

``phase_source`` makes the converter's four interleaving clocks OUT0 to OUT3 at the design point's f (4.5 MHz) from VIN. It is built as a schematic (``skitile/phase_source.py`` and its templates) and as a layout of library cells (``skitile/phase_layout.py`` on the block engine ``skitile/compose.py``), and it is signed off as its own cell. Its clock rows are not met yet: on the extracted layout the ring runs at about a third of its frequency, and every clock row stands in ``signoff/pending`` with its figure.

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

Reference. A weak-inversion beta multiplier: the pfet mirror ``mirror_p1_l0p5`` (1:1, fingers of 1 um at L = 0.5 um) feeds a diode nfet of 4 um / 1 um and a 16 um / 1 um nfet whose source sits on NR. The resistance from NR to GND is triode nfets: four in series of 0.84 um / 16 um with their gates on VIN, beside one of 0.84 um / 6 um whose gate is VG, the gate of a diode nfet that carries a copy of the reference current. The share of the two sets the current's trend with temperature. The start-up node SU is held up by a pfet and coupled to VIN, and pulls VBP down through a 2 um / 0.5 um nfet until the reference's own current, through VG, holds SU at GND.

Ring. Five stages, each of three current-starved inverters in a row (main, a sharpening one at half its current and a final one at twice), at 2f. Every starving device is built of fingers of 1 um at L = 0.5 um, as the mirror's are, so each copies the reference by its count of fingers alone: the main inverter's supply devices have 10 fingers against the bias pfet's 4. Taps R0 and R2, two inverters each, buffer O0 and O2.

Flops. Four static flops of transmission gates: Q0 toggles on R0's rising edges, Q1 takes Q0 on R0's falling edges, Q0D and Q1D take Q0 and Q1 on R2's rising and falling edges. Logic runs at L = 0.25 um.

Layout. Every device is a ``Switch`` or ``Mirror`` library cell drawn without its own ring; the block engine places them in bands of rows, rings each row group with the guard-ring generator, and routes on met2 risers, met3 tracks and met4 stubs. The ring's five stages are interleaved (stage order 0, 4, 1, 3, 2 along the band), so that no ring node runs back across the band, and the ring nodes' tracks are drawn equally long. ``skitile.phase_layout.build`` tries eight floorplans and keeps the smallest. The cell passes drc, lvs and pex in ``signoff run signoff/skitile.toml --only drc,lvs,pex`` (2026-12-22), at 8044 um2. Its four guard rings (two n rings tied to VIN around the pfet rows, two p rings tied to GND around the nfet rows) pass ``make check-rings`` (2026-12-22). The ring check reads the rings of one cell together: every transistor's diffusion lies inside a ring of the kind that ties its body (an nfet's inside a p ring, a pfet's inside an n ring), gate poly lies inside some ring, and no device reaches into a ring's tap without lying inside it. For a cell with one ring, as every library cell is, this is the rule that all its devices lie inside that ring.

Bench ``clock``
---------------

``benches/clock.sp`` loads each output with 30 fF and 150 um of 0.3 um met3 (about 48 fF in all), and runs 20 starts in one deck: the DC operating point, the ring forced all-high and alternating with the flops at their operating point, each of the 16 states of Q0, Q1, Q0D and Q1D with the ring at its operating point, and VIN ramped up from 0 V in 10 us with every net at 0 V. Each start runs for two periods of the slowest clock that the frequency row allows, 0.8 f, and the ramp start for that long after the ramp. ``skitile/clock.py`` measures, for each start, each output's and tap's last whole cycle within the window at VIN / 2, the four spacings from OUT0's rising edge, and the supply's power over OUT0's last period; it prints the worst of every start and fails when any start gives no measure.

Newton's iterations, gmin stepping and source stepping do not converge on the ring's equilibrium at ss, -40 C or ss, 27 C (the only corners tried), through the gain of 15 inverters in the loop. ngspice then takes the last point of its transient operating point, which the bench runs for 100 ns from VIN at its full level; the DC start is that point, which is a state of the running ring rather than its equilibrium.

Run it with::

    signoff sim signoff/skitile.toml clock --corner tt_27

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Schematic, tt_27
     - Extracted, 15 corners
   * - ring (R0)
     - 10.3 MHz to 10.6 MHz
     - 2.06 MHz (ss_125) to 4.40 MHz (fs_n40)
   * - OUT0
     - 5.11 MHz to 5.29 MHz
     - 1.04 MHz to 2.55 MHz
   * - output duty
     - 59.3 % to 61.9 %
     - not measured
   * - spacing
     - 82.9 to 98.1 degrees
     - not measured
   * - ring duty
     - 45.8 % to 51.2 %
     - 48.4 % to 52.4 %
   * - power
     - 15.8 uW to 15.9 uW
     - 12.0 uW at tt_27, 12.7 uW at ff_125

The schematic column is the post script's lines of starts dc, ring_alternating and flops_0000 in ``signoff sim signoff/skitile.toml clock --corner tt_27 --schematic`` (2026-12-22); in that run starts ring_high and flops_0011 gave no measure, since OUT1 or OUT0 did not complete its cycle within the window. The extracted column is read from the ramp start's last periods in ``signoff sim signoff/skitile.toml clock`` at all 15 corners (2026-12-22), because no start gave the post script a measure: no output rises twice within the 556 ns window.

The extracted ring is about three times slower than the schematic's at tt_27 (2.75 MHz against 10.5 MHz at the same starving current), so the extracted wiring of the ring's nodes carries about twice the devices' own capacitance on them. The starving current itself was not measured in these runs. Meeting the rows needs the stage nodes' wiring shortened or the starving current raised, which costs power; that is the next design step, and until then the rows are listed misses.

Limits
------

- Every clock row (``clock_frequency`` to ``clock_power_hot``) is unmet on the extracted layout and stands in ``signoff/pending``.
- The sizing code still takes the plan's 20 % clock spread and 22 uW of clock at every corner (``plan:check:clock_into_sizing``).
- The bench's cost is on the compute budget page.
