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
   * - one run of bench switch through ``skitile/spice.py``
     - 11.2 s CPU, of which 0.13 s is the transient
     - ``.venv/bin/python -m skitile.spice benches/switch.sp ...`` at tt, 27 C
   * - ``bash .ci/run`` on a fresh clone
     - 1 min 45 s wall
     - with an empty HOME and CI=true; pytest took 34 s of it

Note that the model loading differs by a factor of about 18 between the two ways of running the same bench. signoff includes only the files of the corner's section of ``sky130.lib.spice``, while ``skitile/spice.py`` reads the whole library with ``.lib``. The plan's per-run budgets assume 7 s to 10 s of start-up with the kit's models, so a run that signoff makes has that much more room for its transient.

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
