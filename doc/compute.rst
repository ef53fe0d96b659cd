Compute budget
==============

The whole sign-off run must stay within 30 minutes of wall time on 8 cores, and CI within 60 minutes. This page keeps the times that each release measured, with the run that made them. Every run below was made on 2026-12-21 on an 8-core machine.

First release (switches)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - What
     - Time
     - Run
   * - ``make`` on a fresh clone
     - 47.4 s wall (42.6 s user)
     - ``/usr/bin/time make`` in a new clone with an empty HOME. About 45 s of it is the Python environment. Drawing both switches with Magic and assembling them with klayout.db takes 1.8 s.
   * - ``make`` with the environment in place
     - 1.8 s wall
     - the ``built ... in`` lines that ``skitile.build`` prints
   * - whole ``signoff run signoff/skitile.toml``
     - 15.7 s wall (25.9 s user)
     - in the same clone after ``bash .ci/run``; drc 9 s, the fault deleted_ring_segment 5 s, spec 3 s, lvs and pex 1 s each
   * - one run of bench switch, as signoff runs it
     - 0.6 s CPU
     - ``ngspice -b run.sp`` on the deck that signoff wrote for tt_27, with its .spiceinit
   * - ``bash .ci/run`` on a fresh clone
     - 1 min 45 s wall
     - with an empty HOME and CI=true; pytest took 34 s of it

Note that signoff includes only the files of the corner's section of ``sky130.lib.spice``. A deck that loads the kit with ``.lib`` takes several seconds longer to start, because ngspice then reads the files of every section. The plan's per-run budgets assume 7 s to 10 s of start-up with the kit's models, so a run that signoff makes has that much more room for its transient.

Capacitor stack
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - What
     - Time
     - Run
   * - whole ``signoff run signoff/skitile.toml``
     - 43.9 s wall (83.1 s user)
     - with both capacitor stacks; pex 37 s, of which the "rc" extraction of ``capstack_power`` takes about 35 s, spec 38 s, drc 19 s
   * - one run of bench capstack, as signoff runs it
     - 1.0 s wall
     - one AC analysis of five extracted arrays, ``run.log`` of tt_27

The times below were taken with ``make timing-capstack``, with one ngspice thread. It extracts ``capstack_power`` and ``switch_n16`` with ``signoff extract`` and runs ``benches/studies/capstack_timing.sp``, which simulates 1 us of the array with BOT and SUB at ground and TOP driven through ``switch_n16``, held on, by a 10 MHz square wave between 0.5 V and 0.7 V, with steps of at most 0.1 ns. The extraction time is the wall time of ``signoff extract`` for both cells, of which ``switch_n16`` takes about 1 s. The simulation times are ngspice's "Total analysis time", without model loading. The first layout was timed with the same deck before the change to the present unit structure, and it is not kept.

.. list-table::
   :header-rows: 1

   * - Unit structure
     - Extraction ("rc")
     - Devices
     - Resistors
     - 1 us, Sparse
     - 1 us, KLU
   * - two pfets of W = 30 um under every unit (first layout)
     - 34.8 s
     - 48
     - 4292
     - 42.5 s
     - not run
   * - two pfets of W = 123 um under every column of a stack of four rows (this release)
     - 35.4 s
     - 24
     - 1676
     - 9.8 s
     - 3.4 s
   * - the same array extracted with "c" only
     - not timed
     - 24
     - 0
     - 0.79 s
     - 0.79 s

Against the steady bench's 0.75 CPU minutes (the architecture, section 7), one flying capacitor over a 0.6 us window costs about 5.9 s with ngspice's default solver, 13 % of the budget, and about 2.0 s with KLU, 4.5 %. The eight flying capacitors of the converter would take most of the budget even with KLU, and the cost of C_L, at three times the size, grows faster than its area. The extracted converter should therefore run with ``.options klu`` (``[spice] options`` in ``signoff/skitile.toml``), and C_L should be split into arrays of about the size of ``capstack_power`` (about 140 pF), one beside each cell.

Pair and mirror
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - What
     - Time
     - Run
   * - whole ``signoff run signoff/skitile.toml``
     - 36.4 s wall (94.5 s user)
     - with both pairs and both mirrors; pex 26 s, spec 32 s, drc 15 s, lvs 7 s
   * - one mismatch sample of bench pair, as signoff runs it
     - 0.75 s wall, of which the DC sweep is 0.40 s
     - ``run.log`` of ``tt_27_sample_1``; the rows take 40 such runs
   * - one corner of bench mirror, as signoff runs it
     - 0.33 s wall
     - ``run.log`` of tt_27; the rows take 15 such runs

Repairs after the first review
------------------------------

Every bench run in the tests now goes through ``signoff sim``. ``skitile/spice.py`` runs only ``tests/cases/mirror_kit.sp``, a deck of the kit's devices alone, and includes the files of the corner's section in place of ``.lib``. The runs below were made on 2026-12-21, on two cores (``taskset -c 0,1``) where the row says so and on all eight otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - What
     - Time
     - Run
   * - whole pytest, two cores
     - 56.2 s wall (64.4 s user)
     - ``taskset -c 0,1 .venv/bin/python -m pytest -q tests``; bench capstack took 26 s of it and the 40 samples of bench pair 15 s
   * - whole pytest, with the redrawn switches and the ring check's new cases
     - 47.9 s wall (72.2 s user)
     - ``/usr/bin/time .venv/bin/python -m pytest -q tests`` after ``make build``: 281 passed and 1 listed miss; it includes two ``signoff extract`` runs of switch_n16 and switch_p34 (about 1 s)
   * - whole ``signoff run signoff/skitile.toml``, with four switches
     - 38.4 s wall (93.2 s user)
     - ``signoff run signoff/skitile.toml -j 6``; pex 26 s, spec 33 s, drc 12 s, lvs 7 s, the fault deleted_ring_segment 4 s
   * - ``bash .ci/run`` on a fresh clone
     - 1 min 58 s wall (3 min 18 s user)
     - with an empty HOME and CI=true, at commit 9efb861; pytest took 55 s of it (286 passed, 1 listed miss), and ``signoff run`` ended SIGNOFF OPEN
   * - the tests that ran benches through the first release's runner
     - 5.0 s wall, against 20.4 s at commit 1460b27
     - ``.venv/bin/python -m pytest -q tests/test_spice.py tests/test_switch_bench.py tests/test_matched_bench.py::test_planted_gate_shift_reads_back``, here and in ``git archive 1460b27``
   * - one run of bench switch at tt_27 on the schematics
     - 0.9 s wall; ngspice 0.31 s, of which the transient is 0.09 s
     - ``signoff sim signoff/skitile.toml switch --corner tt_27 --schematic``, with switch_n16 of 4 fingers and switch_p34 of 8; ngspice's times are the total elapsed and analysis times in the ``run.log`` of tt_27
   * - bench switch on the schematics at all 15 corners
     - 3.1 s wall
     - ``signoff sim signoff/skitile.toml switch --schematic -j 2``
   * - ``tests/cases/mirror_kit.sp`` at tt, 27 C
     - 0.20 s wall, against 3.8 s with ``.lib`` at commit 1460b27
     - ``spice.run`` as ``tests/test_matched_bench.py`` calls it; both runs print the same two figures to 7 digits

Repairs after the second review
-------------------------------

The repairs add bench settling, which runs two extracted ``capstack_power`` arrays for 300 ns at every corner, and tests that run bench switch on "rc" netlists. The runs below were made on 2026-12-21 on all eight cores.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - What
     - Time
     - Run
   * - one run of bench settling, as signoff runs it
     - 16.2 s CPU with KLU, 36.1 s with Sparse
     - ``ngspice -b run.sp`` on the tt_27 deck of the whole run below, with its .spiceinit, and the same deck without ``.options klu``; both print the same settling times within 3 ps
   * - whole ``signoff run signoff/skitile.toml``
     - 60.1 s wall (4 min 52 s user)
     - ``signoff run signoff/skitile.toml -j 8``; spec 55 s, pex 24 s, drc 13 s, lvs 7 s, the fault deleted_ring_segment 4 s
   * - whole pytest
     - 101.6 s wall
     - in the clean-clone CI run below: 306 passed and 1 listed miss. The run of bench settling on the extracted arrays takes about 40 s of it, of which about 25 s is the "rc" extraction of ``capstack_power`` that every ``signoff sim`` of the arrays makes again.
   * - ``bash .ci/run`` on a fresh clone
     - 3 min 18 s wall (8 min 16 s user)
     - with an empty HOME and CI=true, at commit cb0c209, in a clone without the shared folder beside it (so the lock check was N/A); pytest took 102 s of it, and ``signoff run`` ended SIGNOFF OPEN with spec 63 s and pex 28 s

Converter sizing
----------------

The runs below were made on 2026-12-21 on all eight cores, with the cells built.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - What
     - Time
     - Run
   * - ``make characterise``
     - 42.4 s wall (113.8 s user)
     - ``/usr/bin/time make characterise``. Bench switch_table took 9 s with "rc" and 5 s with "c" (45 runs each), and bench capstack 27 s at 30 corners, most of it the "rc" extraction of ``capstack_power``. Both tables came out byte-identical to the committed ones.
   * - ``python -m skitile.sizing --check``
     - 0.75 s wall
     - the search over 85410 designs and the summary, which ``make test`` runs before pytest
   * - ``bash .ci/run`` on a fresh clone
     - 3 min 58 s wall (9 min 10 s user)
     - with an empty HOME and CI=true, at commit 074e9c2, beside the shared folder. pytest took 133 s of it (357 passed, 1 listed miss), against 100 s before the sizing, and ``signoff run`` ended SIGNOFF OPEN with spec 68 s and pex 32 s.

Converter cell
--------------

The runs below were made on 2026-12-22 on an 8-core machine, with the converter cell's schematic at the design point of 4.5 MHz. One run of bench cell simulates six periods, 1.33 us, of which three are measured.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - What
     - Time
     - Run
   * - one run of bench cell on the schematic
     - 29.5 s wall (29.8 s user)
     - ``/usr/bin/time signoff sim signoff/skitile.toml cell --schematic --corner tt_27 -j 1``, with signoff's set-up and the post script
   * - bench cell at the 15 corners
     - 57.2 s wall (6 min 39 s user)
     - ``signoff sim signoff/skitile.toml cell --schematic`` with all 15 corners named and 8 runs at a time
   * - ``make characterise-cell``
     - 2 min 15 s wall (16 min 18 s user)
     - ``/usr/bin/time make characterise-cell``, 30 runs at 3.6 MHz. The table came out byte-identical to the committed one.
   * - ``make cell-stiff-output``
     - 1 min 21 s wall
     - two runs of eight periods, one ngspice thread
   * - ``bash .ci/run`` on a fresh clone
     - 4 min 47 s wall
     - with an empty HOME and CI=true, at commit a2cb3a3, beside the shared folder. pytest took 151 s of it (434 passed, 1 listed miss), and ``signoff run`` ended SIGNOFF OPEN with spec 94 s, drc 33 s and pex 29 s.

One schematic run of one cell takes 0.5 CPU minutes. The plan budgets 2 CPU minutes for one steady run of the extracted 4-cell converter over a 0.6 us window, which holds four cells, their wiring and the phase source, so this run does not test that budget. ``signoff run`` runs bench cell at the three corners of the cell's rows, about 30 s of wall time in its spec group.

Estimate for the extracted converter
------------------------------------

The 4-cell converter is not built yet, so this is the architecture's estimate (section 7), not a measurement of this project. It rests on a proxy of the power stage: 12 capacitor-stack arrays of 138 pF with 72 switch_n16 on one shared ground, extracted with "rc". The proxy took 10.7 minutes and 1.95 GB to extract, with 46,948 resistors, and 1 us with every gate toggling at 10 MHz took 123 s with KLU and 409 s with ngspice's default solver.

.. list-table::
   :header-rows: 1
   :widths: 40 12 20 20

   * - Runs
     - Count
     - Estimate each (CPU minutes)
     - CPU minutes
   * - steady, 0.6 us window from initial conditions
     - 15
     - 2
     - 30
   * - modes (converter and twin in one deck)
     - 15
     - 4
     - 60
   * - nonoverlap, one period, corners and 40 samples
     - 55
     - 0.7
     - 39
   * - quarter_width_switch and open_cap_finger_vout (steady)
     - 30
     - 2
     - 60
   * - short_dead_time (nonoverlap)
     - 15
     - 0.7
     - 10
   * - readout, 40 samples
     - 40
     - 0.25
     - 10
   * - primitive benches
     - about 60
     - 0.1
     - 6
   * - in all
     - about 230
     -
     - about 215

RC extraction of the converter, the twin and the two faulted copies that change the layout would take about 11 to 14 CPU minutes and 2 GB each, about 14 minutes of wall time side by side. With device generation, assembly and pytest, that puts CI at about 45 minutes on 8 cores against its 60 minute limit. The primitive benches already take more than the estimate's 6 CPU minutes, because bench settling alone takes 4 CPU minutes over 15 corners. The first extracted steady run will replace these figures (the design review table, case 21).

Phase source
------------

The runs below were made on 2026-12-22 on the 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - What
     - Time
     - Run
   * - bench clock on the extracted layout at the 15 corners
     - 5 min 45 s wall (42 min 6 s user)
     - ``/usr/bin/time -v signoff sim signoff/skitile.toml clock -j 8``, with the extraction of ``phase_source`` in its third sizing. One corner takes about 3 CPU minutes: the operating point about 7 s at tt_27, each of the 19 starts from the operating point or a forced state about 5 s, and the ramp start, 10.6 us long, about 57 s (the times between the raw files that tt_27 wrote); peak memory 0.5 GB.
   * - bench clock on the schematic at tt_27
     - 5 min 15 s wall
     - ``signoff sim signoff/skitile.toml clock --corner tt_27 --schematic``, one ngspice thread, third sizing; the schematic's ring runs four times faster than the layout's, so it takes more steps. ``tests/test_clock.py`` runs it once for its two grid-count tests.
   * - drc, lvs and pex of every cell with ``phase_source``
     - 1 min 22 s wall (3 min 47 s user)
     - ``signoff run signoff/skitile.toml --only drc,lvs,pex -j 8``; drc 80 s, pex 59 s, lvs 21 s

In ``signoff run`` the clock rows add about 42 CPU minutes, about 6 minutes of wall time on 8 cores and about 21 minutes on 2. One start of 583 ns, about 5 s of CPU at tt_27, is the nearest measure of what the extracted phase source adds to one steady run over its 0.6 us window, against the plan's 2 CPU minutes for that run; the steady bench is not built, so that sum is not measured.
