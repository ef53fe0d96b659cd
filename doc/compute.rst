Compute budget
==============

The whole sign-off run must stay within 30 minutes of wall time on 8 cores, and CI within 60 minutes. This page keeps the times that each release measured, with the run that made them. Every run below was made on 2026-12-21 on an 8-core machine.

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
