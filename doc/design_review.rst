Design review findings
======================

The plan of the converter and the front end was reviewed before any design work, and a second review of the plan followed. The clock generator was then revised and had a review of its own, and the landed primitives were reviewed again by a second calculation or simulation of each figure. This table keeps each finding with the test or run that covers it in the project. Where that part is not built yet, the entry says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An unstarved cross-coupled pair in each ring stage out-drives the starved inverters, and the ring freezes at tt, 27 C.
     - high
     - Starve the pair from the same bias at a fraction of the main current, and budget the slower ring. The revised phase source has no cross-coupled pair (case 11).
     - The phase source is built (the phase source datasheet) and bench ``clock`` runs it from the DC point and 19 other starts at all 15 corners. On the extracted layout the ring oscillates from every start at every corner, at 7.0 MHz to 10.4 MHz against 9 MHz. Every start gives a figure at the four -40 C corners, but at 27 C and 125 C some starts leave an output without two rising edges in the rows' window, so the clock rows stand in ``signoff/pending`` (``skitile:spec:clock_frequency`` and the others), with the figures of the run ``signoff sim signoff/skitile.toml clock`` of 2026-12-22 (third sizing).
   * - 2
     - Under the open-finger fault LVS fails, so inner nets lose their names, and a bench that probes them is void.
     - high
     - Benches probe only ports and top-cell labels. Every flying-capacitor node, switch gate and phase net is labelled in the converter's top cell.
     - Not built yet (``plan:fault:open_cap_finger_vout``). The switches already label every port on metal in the top cell (``tests/test_switch.py``). The converter cell's schematic names every flying-capacitor node, switch gate and phase net (C1T to C2B, G1 to G8, P1 to P2B), which the labels of its layout will carry.
   * - 3
     - The ripple formula I/(4 f C_L) reads low. With 50 % duty the survey gives about twice as much ripple.
     - high
     - Cells 90 degrees apart with phase 1 lasting 0.6 of the period (5/8 in the first plan, see case 16), and C_L sized from 0.135 I/(f C_L) at the slowest clock.
     - The converter cell's bench measures one cell's ripple at every corner and crossing at the slowest clock, and the sizing code sizes C_L from a quarter of it, 0.0360 I/(f C_L) at the worst record (the converter cell datasheet). ``tests/test_sizing.py`` checks that factor by hand from the cell's table, and rejects a design 0.01 mV past the 20 mV target. Row c of bench steady is pending (``skitile:spec:c_ripple``).
   * - 4
     - The compute budget of a whole sign-off run does not close.
     - high
     - Budgets per run, short windows from initial conditions, long MOS-capacitor devices and switches with few wide fingers.
     - The switches' fingers are as wide as the converter's peak current allows in their met2, at most 5.35 um (the switch datasheet, section Current density). switch_n16 has 4 fingers of 4 um and switch_p34 8 of 4.25 um, twice the first release's count, so the converter's extracted power switches will hold twice as many devices. The capacitor stack runs one pair of long pfets under each column of up to four rows. ``make timing-capstack`` times its extraction and a 1 us transient, and the compute budget page gives those times with their share of the steady budget. The converter's timing is not built yet (case 21).
   * - 5
     - At VIN = 1.98 V the devices across VIN leave the models' 1.95 V range, and a fast line step can forward-bias S1's well.
     - high
     - State the exceedance, and run a stress check against the kit's documented limits on the 1.98 V, start-up and line-step runs.
     - Not built yet (``plan:check:stress``).
   * - 6
     - The quarter-width fault passes at tt, 27 C. Its catch rests on the cold corners, and one faulted copy alone never fails row a.
     - medium
     - The sizing code predicts the faulted VOUT at every corner. The fault is planted in the cell design, and the one-copy reading is a recorded study.
     - The sizing code predicts that S2 at a quarter of its width falls below 0.54 V at ss_n40 and sf_n40 at every clock of the 20 % spread, and at no other corner (the converter sizing datasheet). ``tests/test_sizing.py`` checks that it quarters the costliest switch. The fault entry needs the converter cell (``plan:fault:quarter_width_switch``).
   * - 7
     - At VIN = 1.62 V S2's weak drive pulls VOUT down to about 0.47 V at cold corners, below the front end's planned rail.
     - medium
     - Design the front end for 0.47 V to 0.66 V, and give the average model R_out over corner and VIN.
     - S2's own figure is characterised by bench switch at 15 corners (the switch datasheet), at VIN = 1.8 V only. The matched pairs are sized for the 0.47 V to 0.66 V rail (the pair and mirror datasheet). Bench pair runs ``pair_n32`` with its gates at 0.47 V and ``pair_p192`` from 0.66 V at tt, 27 C, and the survey there shows that a pfet_01v8 finger of 4 um needs 0.75 V for 100 nA at ss, -40 C, even at L = 0.15 um. The front end and the model are not built yet.
   * - 8
     - Leakage at 125 C (160 nA/um of pfet) was missing from the efficiency budget.
     - medium
     - Leakage per corner in the sizing code, and L = 0.25 um or more for drivers, logic and ring devices.
     - The sizing code takes each corner's off-state leakage per width at VIN/3, 2VIN/3 and VIN from the switch table, 22.6 uW in all at ff_125 with the fastest clock, and ``tests/test_sizing.py`` sums it by hand there. The converter cell's logic and drivers run at L = 0.25 um, and its dead-time devices at 0.5 um (the converter cell datasheet). Row b at ff_125 waits for the bench steady (``skitile:spec:b_efficiency``).
   * - 9
     - A signed efficiency difference can fail a good run against a lone max of 2.
     - low
     - The post script prints the absolute relative difference.
     - The post script of the converter cell's bench prints 100 abs(eta_numpy - eta_meas) / eta_meas, 0.015 % or less at the 15 corners (the converter cell datasheet). ``tests/test_waveforms.py`` checks it with the .meas figure above and below the numpy one. The row of bench steady is pending (``skitile:spec:efficiency_agreement``).
   * - 10
     - The twin's extra loss counted one node only. Both nodes of C1 swing by 2VIN/3 in summation mode.
     - low
     - Wire the twin as in the paper, and predict the loss node by node.
     - Not built yet (``plan:check:bottom_plate_ratio``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The first plan's clock ring of four differential stages with one crossing latches with p = n in every stage (stages 1 and 3 high, 2 and 4 low). A schematic study at tt, 27 C held that state for 2 us, and the ring fell into it from its own DC point. With the starved pair at 1.2 times the main current, or with a small unstarved pair in stage 1, the state was gone but the ring froze with p and n apart.
     - high
     - The ring is replaced by a 5-stage single-ended ring at 2f with a toggling flop and three flops that follow it (the architecture, section 1.5). An odd ring has no stable DC state, and both states of the toggling flop lie on its one cycle.
     - Replaced by the phase source's 5-stage single-ended ring of starved inverters, which has no cross-coupled pair and so no latched state (the phase source datasheet). Bench ``clock`` starts it from the DC point, from the ring forced all-high and alternating, from each of the 16 flop states and from VIN ramped up in 10 us, at all 15 corners. On the extracted layout the ring ran from every start at every corner in the run of 2026-12-22 (third sizing); the rows stand in ``signoff/pending``, because at 27 C and 125 C some starts do not complete the measure within the window. The dropped ring's study stays in the project as "Clock ring stopped state".
   * - 12
     - The planned Verilog-A model sets VOUT only and draws no current from VIN, so a user's rectifier looks unloaded, and a VOUT-only comparison passes it.
     - high
     - The model draws IOUT/3 plus a loss current from VIN, tabulated over corner and VIN from the extracted runs. Its bench compares input current as well as VOUT.
     - Not built yet (``plan:view:verilog_a``, ``plan:bench:verilog_a_model``).

Cases of the review of the revised clock generator
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A self-biased MOS-only reference (a beta multiplier with a 0.42/20 um triode nfet as its resistor) drew 8.6 pA at 19 us, after VIN had ramped from 0 V to 1.8 V in 10 us at tt, 27 C. The ring got no current, and VOUT stayed near 0 V. The DC point finds the running state, so no forced start shows the case.
     - high
     - The reference has a start-up circuit that leaves the zero-current state while VIN ramps up and draws no current once the reference runs. The clock bench adds a start from VIN ramped up from 0 V in 10 us with every bias node at 0 V, at every corner.
     - The reference and its start-up circuit are part of the phase source, and bench ``clock`` holds the ramp start at every corner. In the run of 2026-12-22 on the extracted layout (third sizing) the ring ran before the ramp's end at all 15 corners (R0's first rise through 0.9 V between 5.0 us at sf_125 and 7.5 us at ss_n40); its rows stand in ``signoff/pending`` with the others.
   * - 14
     - A mock stage of 675 transistors and 200 MiM units, driven by the first revision's ring at 4f (40 MHz), took 54 s for 600 ns at the 200 ps step that 1 % frequency accuracy needs. Ideal phases took 24.6 s, and the steady budget is 45 s. A nonoverlap case took 58 s against its 15 s.
     - high
     - The ring runs at 2f (20 MHz) and takes the 36 degree step from the tap two stages on, so its fastest node moves at half the rate. One extracted steady run with the phase source is timed before the benches are written in full. A budget that still fails is re-planned with its CI time shown, and no corner, sample, row or fault is dropped.
     - Not built yet. The timed run needs the 4-cell converter, the phase source and the bench steady (``plan:cell:sc_converter``, ``plan:bench:steady``); the phase source's own bench is timed on the compute budget page, and its time will go into the compute budget page. The capacitor stack and one run of the converter cell's bench on its schematic are timed so far (case 4, and the compute budget page).
   * - 15
     - The first revision's phase source drew 17.0 uW at tt, 27 C and 29.9 uW at ff, 125 C (about 7 uW of it static), against a budget of 15 uW. The plan's loss figures then give 66.1 % efficiency at tt, 27 C and 57.4 % at ff, 125 C, below the 58 % design target.
     - medium
     - Ring and flops run at 2f, within 12 uW at tt, 27 C and 22 uW at ff, 125 C, measured on the extracted layout. The sizing code takes each corner's measured clock power.
     - The sizing code takes 22 uW of clock at every corner until the clock bench gives a figure at each (``plan:check:clock_into_sizing``), and its lowest efficiency is 68.2 % at ff_125 with the fastest clock (the converter sizing datasheet). On the extracted layout the phase source drew 32.5 uW to 36.4 uW at tt_27 and 37.9 uW to 46.6 uW at ff_125, about three times its budget, most of it in the extracted wiring of the starved inverters, the flops and the taps (``skitile:spec:clock_power_typical`` and ``skitile:spec:clock_power_hot``). Row b at ff_125 waits for the bench steady (``skitile:spec:b_efficiency``).
   * - 16
     - The sizing assumed 50 % duty. With phases of 5/8 and 3/8, R_FSL is 47.9 Ohm rather than 45.3 Ohm, and the best widths move (S2 to 38.6 um, S8 to 18.1 um).
     - low
     - R_FSL takes the duty of the phase in which each switch conducts (0.6 and 0.4 with the revised phase source, less the dead times), and each width is sized by the square root of rho / D. A run with resistive switches and 450 pF of C_L gave 1.6 mV of ripple at 0.6 duty, 1.2 mV at 5/8 and 3.2 mV at 50 %, so 0.6 keeps most of the gain of 5/8.
     - ``tests/test_sizing.py`` holds R_FSL at tt_27 within 0.5 % of the hand calculation with duties of 0.5982 and 0.3982, and shows that the 50 % form falls outside. The converter cell runs from a 0.6 duty input. Row c of bench steady is pending (``skitile:spec:c_ripple``).

Cases of the review of the landed primitives
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With switch_p34 extracted with "rc", bench switch read qg_p = 1.306e10 fC/um at every corner. The operating point left 4.4e-16 A of rounding in the gate source, and the bench's 1 F integrator with 1e12 Ohm to ground turned it into 1.3e10 before the swing.
     - high
     - The bench integrates each gate source's current over the swing alone (``.meas tran integ`` from 0.1 ns to 0.9 ns) and divides by the width.
     - ``tests/test_switch_bench.py`` holds qg_n and qg_p on "rc" netlists within 1 % of "c" (they agree within 0.06 % at every corner, the switch datasheet). A copy of the deck with 1 fA drawn from each gate source turns the old measure into 6.25e10 fC/um, while the new one reads the clean figure.
   * - 18
     - The "rc" netlist counts the source and drain contact twice: Magic's licon resistors and the kit model's own resistance through its default nrd and nrs. ron_n at ss, 125 C reads 2724 Ohm um with "rc" against 2375 with "c".
     - medium
     - The sizing takes "rc" figures with the double count in, so the converter's margins are conservative. The switch datasheet gives "c", "rc" and "rc" without the model term at 15 corners. A converter row that misses by less than the double count alone is listed with a reason that starts with 'tool:'.
     - ``tests/test_switch_bench.py``: "rc" less "c" of switch_n16 at tt_27 is 21.74 Ohm against 21.5 Ohm by hand (within 20 %), and the model term read from a copy of each "rc" netlist with nrd = nrs = 0 is 8.02 Ohm and 13.07 Ohm against 8.15 Ohm and 12.96 Ohm by hand (within 10 %).
   * - 19
     - The capacitor stack's tau row assumed that 0.1 % settling takes 6.9 time constants. From an ideal step the array took 8.1, so the row's 4.7 ns would allow about 38 ns of settling in a 32.5 ns phase.
     - low
     - Row ``capstack_settling`` measures the 0.1 % settling of the array's charge through switch_n16 directly, at most 32.5 ns. The tau row stays as a bound on the array's own resistance, with its reason corrected.
     - Bench settling at 15 corners. The row misses at every corner (78 ns to 145 ns), because switch_n16's own resistance sets the time, and stands on ``signoff/pending`` (the capacitor stack datasheet, section Settling). The array alone settles in 15.3 ns to 16.5 ns. ``tests/test_settling_bench.py`` compares both with a single RC at tt, 27 C.
   * - 20
     - ``capstack_matched_top`` reads exactly 0 % for the cell alone, because TOP's met3 sheet lies inside the BOT frame. A route of TOP out of the frame in a parent adds capacitance that the row cannot see.
     - low
     - The capacitor stack datasheet states the limit. The front end's bench reads TOP's parasitic in place.
     - ``tests/test_capstack_bench.py`` plants 1 fF from TOP to SUB and reads it back (0.030 % on the schematic). The extracted array reads 0.028 % with the same plant. The front end's bench is not built yet (``plan:bench:readout_top_parasitic``).
   * - 21
     - The plan budgeted one steady run at 0.75 CPU minutes. A proxy of the power stage (12 arrays of 138 pF and 72 switch_n16 on one ground, "rc") took 123 s for 1 us with KLU, 409 s with the default solver, and 10.7 minutes and 1.95 GB to extract.
     - high
     - The architecture, section 7, budgets from the proxy: KLU, a 0.6 us window from predicted node voltages, every row of a corner from one steady run, arrays with few terminals on their bottom node, faulted copies extracted side by side. Nothing is dropped, and the converter stays on "rc".
     - Not built yet. The timing of the first extracted steady run covers it, and needs the 4-cell converter and the bench steady (``plan:cell:sc_converter``, ``plan:bench:steady``). The compute budget page gives the architecture's revised estimate as an estimate.
   * - 22
     - Under the kit's mismatch samples at tt, 27 C the phase source's clock spreads far beyond the corners' range.
     - medium
     - The phase source and sizing datasheets state it among their limits.
     - No bench runs the clock under mismatch.
