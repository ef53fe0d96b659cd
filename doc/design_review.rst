Design review findings
======================

The plan of the converter and the front end was reviewed before any design work, and a second review of the plan followed. This table keeps each finding with the test or run that covers it in the project. Where that part is not built yet, the entry says so, and the part stands in ``signoff/pending``.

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
     - Starve the pair from the same bias at a fraction of the main current, and budget the slower ring.
     - Not built yet. The clock generator's bench, which must show oscillation from the DC point at all 15 corners, is pending (``plan:bench:clock``).
   * - 2
     - Under the open-finger fault LVS fails, so inner nets lose their names, and a bench that probes them is void.
     - high
     - Benches probe only ports and top-cell labels. Every flying-capacitor node, switch gate and phase net is labelled in the converter's top cell.
     - Not built yet (``plan:fault:open_cap_finger_vout``). The switches already label every port on metal in the top cell (``tests/test_switch.py``).
   * - 3
     - The ripple formula I/(4 f C_L) reads low. With 50 % duty the survey gives about twice as much ripple.
     - high
     - Cells 90 degrees apart with phase 1 lasting 5/8 of the period, and C_L sized from 0.135 I/(f C_L) at the slowest clock.
     - Not built yet. Row c of bench steady and the sizing code's test are pending.
   * - 4
     - The compute budget of a whole sign-off run does not close.
     - high
     - Budgets per run, short windows from initial conditions, long MOS-capacitor devices and switches with few wide fingers.
     - The switches use 2 and 4 fingers of 8 um and more (``skitile/cells.py``). The times of each release are in ``doc/compute.rst``. The capacitor stack's extraction and transient are timed by ``make timing-capstack`` (``doc/capstack.rst``, Simulation cost). One flying capacitor extracted with "rc" took 42.5 s of CPU for 1 us with one pair of pfets under every unit. The stack now runs one pair of long pfets under each column of up to four rows, and takes 9.8 s (3.4 s with KLU), which is still 13 % (4.5 %) of the steady budget for a 0.6 us window. The converter's timing is not built yet.
   * - 5
     - At VIN = 1.98 V the devices across VIN leave the models' 1.95 V range, and a fast line step can forward-bias S1's well.
     - high
     - State the exceedance, and run a stress check against the kit's documented limits on the 1.98 V, start-up and line-step runs.
     - Not built yet (``plan:check:stress``).
   * - 6
     - The quarter-width fault passes at tt, 27 C. Its catch rests on the cold corners, and one faulted copy alone never fails row a.
     - medium
     - The sizing code predicts the faulted VOUT at every corner. The fault is planted in the cell design, and the one-copy reading is a recorded study.
     - Not built yet (``plan:fault:quarter_width_switch``).
   * - 7
     - At VIN = 1.62 V S2's weak drive pulls VOUT down to about 0.47 V at cold corners, below the front end's planned rail.
     - medium
     - Design the front end for 0.47 V to 0.66 V, and give the average model R_out over corner and VIN.
     - S2's own figure is characterised by bench switch at 15 corners (``doc/switch.rst``), at VIN = 1.8 V only. The matched pairs are sized for the 0.47 V to 0.66 V rail (``doc/matched.rst``). Bench pair runs ``pair_n32`` with its gates at 0.47 V and ``pair_p192`` from 0.66 V at tt, 27 C, and the survey there shows that a pfet_01v8 finger of 4 um needs 0.75 V for 100 nA at ss, -40 C, even at L = 0.15 um. The front end and the model are not built yet.
   * - 8
     - Leakage at 125 C (160 nA/um of pfet) was missing from the efficiency budget.
     - medium
     - Leakage per corner in the sizing code, and L = 0.25 um or more for drivers, logic and ring devices.
     - Not built yet (row b at ff_125 and the sizing code are pending).
   * - 9
     - A signed efficiency difference can fail a good run against a lone max of 2.
     - low
     - The post script prints the absolute relative difference.
     - Not built yet (``skitile:spec:efficiency_agreement``).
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
     - The clock ring has a stopped state with p = n in every stage, which none of the planned benches starts from.
     - high
     - A schematic study at tt, 27 C held the stopped state, and the ring fell into it from its own DC point. A stronger starved pair and a small unstarved pair each removed the state but froze the ring with p and n apart. The revised plan (architecture, section 1.5) drops this ring for a 5-stage single-ended ring at 2f with a toggling flop and three followers, which have no stopped or illegal state.
     - Not built yet. The clock bench must start from every forced state and from a VIN ramp at every corner (``plan:bench:clock``, ``plan:bench:clock_forced_starts``). Study of the dropped ring: ``doc/studies/clock_ring_stopped.rst``.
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
     - A self-biased MOS-only reference stays at zero current while VIN ramps up, so the ring never starts.
     - high
     - A start-up circuit that draws nothing once the reference runs, and a clock bench that ramps VIN from 0 V with every bias node at 0 V.
     - Not built yet (``plan:bench:clock``).
   * - 14
     - A ring at 4f with a mock stage took twice the steady budget at the step that 1 % frequency accuracy needs.
     - high
     - The ring runs at 2f, and one extracted steady run with the phase source is timed before the benches are written in full.
     - Not built yet. The capacitor stack's own cost is recorded in ``doc/capstack.rst``.
   * - 15
     - The first phase source drew 17 uW at tt, 27 C and 29.9 uW at ff, 125 C, which takes efficiency below its target at ff, 125 C.
     - medium
     - Ring and flops at 2f, 12 uW at tt and 22 uW at ff, 125 C on the extracted layout, and the sizing code takes each corner's measured power.
     - Not built yet (``plan:bench:clock``, ``plan:check:sizing``).
   * - 16
     - The sizing assumed 50 % duty, while the phases last 0.6 and 0.4 of the period.
     - low
     - R_FSL uses each phase's duty, and each switch is sized by the square root of rho / D.
     - Not built yet (``plan:check:sizing``).
