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
   * - ``signoff extract`` of ``capstack_power`` and ``switch_n16`` with "rc"
     - 35.4 s wall
     - ``make timing-capstack``
   * - 1 us of ``capstack_power`` driven at 10 MHz through ``switch_n16``
     - 9.8 s CPU with Sparse, 3.4 s with KLU
     - ``make timing-capstack``, ngspice's analysis time; ``doc/capstack.rst`` gives the counts and the first layout's 42.5 s

One flying capacitor costs 13 % of the steady run's 0.75 CPU minutes over a 0.6 us window with ngspice's default solver, and 4.5 % with KLU. The converter's eight flying capacitors and C_L would take most of that budget, so the converter's benches should run with KLU and C_L should be split into arrays of about 140 pF.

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
