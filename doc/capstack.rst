Capacitor stack
===============

The capacitor stack stores the converter's flying charge and its output charge in the least area that the kit allows. Each unit is one cap_mim_m3_1 of at most 30 x 30 um, and the area under the units is filled with pfet_01v8 MOS capacitors in one n-well. The MOS capacitors are used in accumulation, with the gate on TOP and the n-well, its source and its drain on BOT, so TOP must stay above BOT (0.6 V across C1 and C_L, 1.2 V across C2).

The MiM's met3 bottom plate faces the gate wiring below it, so it is tied to TOP and shields that wiring. The MiM's top plate (capm and its met4) is on BOT. In the subcircuit the MiM's top plate comes first, as in the kit's model, so every MiM line reads ``BOT TOP``.

Structure
---------

All active units share one met3 sheet on TOP. The units stand 1.9 um apart in x, which leaves room for the generator's bottom-plate contact strip (met3, via3 and a met4 strip on TOP) on the right of each unit. Within a stack of rows they stand 1.0 um apart in y.

Under each column of a stack, two pfets run the whole height of the stack. Their diffusion is half the unit wide, so L = unit / 2 - 0.58 um (14.42 um for a 30 um unit) and W is the stack's height (123 um for four rows of 30 um). A stack holds up to four rows, and stacks stand 1.3 um apart for the gate heads. Each gate strap is taken up to the TOP sheet through via1, met2 and via2, 0.22 um clear of every capm, where Magic's rules ask for 0.1 um. The pfets of ``capstack_power`` fall in the kit's longest bin (L from 8 um to 20.2 um, W from 7 um up).

The pfets are few and long because of the cost of simulating the extracted array. Signoff reduces Magic's resistor network to the device terminals and the capacitors' nodes, and the reduced network of BOT is nearly complete, because every terminal of BOT touches the n-well, the diffusion stripes and the metal bands. Its cost grows with the number of device terminals on BOT. The compute budget page, section Capacitor stack, gives the extraction and simulation times of this structure and of the first layout, with their share of the steady budget.

An n+ tap stripe runs between the two pfets of each column and along every boundary between columns. Each stripe lies under a BOT band of met1 and met2 that also takes the pfets' source and drain. The n+ ring of the n-well surrounds the stripes 0.27 um from their ends, the bands join it on met1 and met2, and it carries met2 along its top and bottom. A p+ ring on SUB surrounds the n-well.

BOT reaches the units' met4 in two ways. Without dummies, a met3 island 1.34 um outside the TOP sheet carries BOT from a met4 bus, which joins the columns at the top and bottom of the array, down through via2 to met2 over the n ring. With dummies, the dummies' met3 plate is on BOT and reaches the ring through via2 at its outer edge.

The dummy ring, when it is on, is one unit wide on every side. Dummies tie both MiM plates and their pfets' gates to BOT. Their met3 plate is a separate frame around the TOP sheet, 1.34 um from every active capm, so the gap between a dummy and an active unit is 3.1 um in x and 2.0 um in y.

===========  ====================================================================
Port         Connects
===========  ====================================================================
TOP          MiM bottom plates (met3 sheet, labelled on met3) and every pfet gate
BOT          MiM top plates (met4), the n-well, the pfets' source and drain, the n ring (labelled on met1), the dummies
SUB          the p ring (labelled on met1), and so the substrate
===========  ====================================================================

=========  ========  ===================================================================
Option     Default   Meaning
=========  ========  ===================================================================
rows       none      active rows of units
columns    none      active columns of units
unit       30 um     side of each MiM unit, 2 um to 30 um in steps of 10 nm
dummies    off       a ring of dummy units tied to BOT; on for matched arrays
mos        on        the pfet MOS capacitors; off for a MiM-only array over the n-well
=========  ========  ===================================================================

With the MOS capacitors off, the n-well, its taps and both rings stay, so the well shields TOP from the substrate.

Cells
-----

=================  =====  ========  =======  ===  ==============  ==================  ==========
Cell               Units  Unit      Dummies  MOS  Pfets           Bounding box        Extraction
=================  =====  ========  =======  ===  ==============  ==================  ==========
capstack_power     4 x 4  30 um     off      on   8 of W 123 um   130.12 x 127.53 um  "rc"
capstack_matched   4 x 4  10 um     20       off  none            76.32 x 71.53 um    "c"
=================  =====  ========  =======  ===  ==============  ==================  ==========

``capstack_power`` is the array whose figures the converter's sizing reads. The sizing draws each flying capacitor (C1 or C2) as 5 x 5 of its units (``capstack_fly``) and C_L as four arrays of 4 x 2 (``capstack_load``), the converter sizing datasheet. ``capstack_matched`` is a MiM array with dummies for the front end's matched capacitors. Both pass drc, lvs and pex in ``signoff run``, and ``make check-rings`` checks both rings of each.

Figures
-------

The bench ``benches/capstack.sp`` runs one AC analysis on the extracted arrays. Each array is held by voltage sources on TOP, BOT and SUB, with 0.6 V or 1.2 V from TOP to BOT. One source at a time carries a 1 V AC signal, and the currents in the holding sources give the capacitances at 100 kHz, where no wiring resistance moves an inner node. The series resistance is the real part of the impedance from TOP at 12 MHz. No unit stands alone in the array, so the bench reads the time constant of the whole array from its ports. That figure is the capacitance-weighted mean of the time constants of its branches (each MiM unit and each pfet), plus the wiring that they share. The bounding-box areas are parameters of the deck, and a test checks them against the built layouts.

=====================  ==========  ==========================================================
Figure                 Unit        Meaning
=====================  ==========  ==========================================================
density_low_ff_um2     fF/um2      capstack_power, TOP to BOT over its bounding box, 0.6 V across
density_high_ff_um2    fF/um2      the same with 1.2 V across
alpha_bot_pct          %           capstack_power, BOT to SUB over TOP to BOT, 0.6 V across
alpha_top_pct          %           capstack_power, TOP to SUB over TOP to BOT
tau_ns                 ns          capstack_power, series resistance at 12 MHz times its capacitance
matched_top_pct        %           capstack_matched, TOP to SUB over TOP to BOT
=====================  ==========  ==========================================================

The deck also prints the capacitances themselves (``c_low_pf``, ``c_high_pf``, ``c_top_sub_ff``, ``c_bot_sub_pf``, ``c_matched_pf`` and the matched array's parasitics) and ``esr_ohm``.

These rows are the project's own, and the extracted arrays must meet them at every corner.

======================  ===========  ===========  =================================================
Row                     Limit        Hand value   Reason for the limit
======================  ===========  ===========  =================================================
capstack_density_low    >= 7.5       8.33         the plan's stack density (the architecture, section 1.3)
capstack_density_high   >= 7.5       8.85         the same density for C2, which has 1.2 V across
capstack_alpha_bot      <= 1.8 %     1.40 %       the plan's 2 % for both nodes, less the top row
capstack_alpha_top      <= 0.2 %     0.015 %      the rest of the plan's 2 %
capstack_tau            <= 4.7 ns    1.64 ns      a bound on the array's own series resistance, kept as first set (32.5 ns over 6.9 time constants)
capstack_settling       <= 32.5 ns   117 ns       phase 2 at 12 MHz, 0.4 x 83.3 ns less two 0.4 ns dead times (bench ``settling``)
capstack_matched_top    <= 0.5 %     0            the front end's sensitive plate must see no substrate
======================  ===========  ===========  =================================================

The tau row was first set so that 6.9 time constants, which settle one RC to 0.1 %, fit in phase 2. The array is not one RC, and from an ideal step it takes 8.1 of its time constants to settle (see Settling below). The row stays as a bound on the array's own resistance, and the settling row measures the phase directly.

The figures below come from the whole ``signoff run signoff/skitile.toml`` of 2026-12-21, which ran bench ``capstack`` on Magic's extracted netlists at VDD = 1.8 V (verdict SIGNOFF OPEN, every capstack row met).

===========  ==============  ==============  =============  =============  ======
Corner       density, 0.6 V  density, 1.2 V  alpha_bot (%)  alpha_top (%)  tau
             (fF/um2)        (fF/um2)                                      (ns)
===========  ==============  ==============  =============  =============  ======
tt, 27 C     8.318           8.902           1.360          0.0168         1.988
tt, -40 C    8.457           8.951           1.338          0.0165         2.037
tt, 125 C    8.079           8.811           1.401          0.0173         1.904
ss, 27 C     8.332           8.907           1.358          0.0168         1.993
ss, -40 C    8.469           8.955           1.336          0.0165         2.041
ss, 125 C    8.096           8.817           1.398          0.0173         1.910
ff, 27 C     8.304           8.897           1.363          0.0168         1.983
ff, -40 C    8.445           8.947           1.340          0.0166         2.033
ff, 125 C    8.061           8.804           1.404          0.0173         1.897
sf, 27 C     8.370           8.921           1.352          0.0167         2.007
sf, -40 C    8.502           8.966           1.331          0.0164         2.053
sf, 125 C    8.142           8.836           1.390          0.0172         1.926
fs, 27 C     8.264           8.882           1.369          0.0169         1.969
fs, -40 C    8.409           8.935           1.346          0.0166         2.020
fs, 125 C    7.995           8.784           1.415          0.0175         1.875
===========  ==============  ==============  =============  =============  ======

At tt, 27 C the array holds 138.0 pF at 0.6 V and 147.7 pF at 1.2 V, with 14.4 ohm of series resistance. The matched array holds 3.562 pF, with 0 fF from TOP and 0.693 pF from BOT to SUB (19.5 %) at every corner.

The density is lowest at 125 C, where the pfet holds less at 0.6 V, and fs at 125 C leaves 6.6 % above the row. The MiM and the wiring do not move with the corners here, because no corner sets ``cap``. Against the plan (the architecture, section 1.3), the density of 8.0 fF/um2 to 8.5 fF/um2 lies above its 7.5 fF/um2, because the pfets cover 86 % of the bounding box, and alpha on BOT of 1.33 % to 1.42 % lies below its 1.6 % for the well and 2 % for both nodes.

In a converter cell both flying capacitors carry a third of the cell's output charge in each phase. By the loss model of the architecture, section 1.4 (step 2), each adds ESR / 9 x (1 / 0.6 + 1 / 0.4) to its cell. Over 4 cells the series resistance of 14.1 ohm to 14.5 ohm makes about 0.23 x 14.4 ohm = 3.3 ohm of R_out, against the plan's 60 ohm.

Settling
--------

The bench ``benches/settling.sp`` steps the voltage across ``capstack_power`` by 10 mV from 0.6 V, once through ``switch_n16`` held on (source at VDD/3, gate at VDD, as S3, S6 and S8 conduct) and once straight from an ideal source. It integrates each source's current into the charge delivered, reads the final charge at the end of a 300 ns window, and prints the time from the step to the last crossing of 99.9 % of it. A charge that still moves by more than a tenth of that band over the last 30 ns prints no figure, so the row fails rather than read a short window.

=====================  ====  ==================================================================
Figure                 Unit  Meaning
=====================  ====  ==================================================================
settling_ns            ns    0.1 % settling of the charge through switch_n16 (row capstack_settling)
settling_direct_ns     ns    the same from the ideal source, with the array's own resistance alone
=====================  ====  ==================================================================

The figures come from the whole ``signoff run signoff/skitile.toml`` of 2026-12-21 on Magic's extracted netlists (``capstack_power`` with "rc", ``switch_n16`` with "c") at VDD = 1.8 V.

===========  ===========  ==================
Corner       settling_ns  settling_direct_ns
===========  ===========  ==================
tt, 27 C     111.50       16.07
tt, -40 C    100.63       16.41
tt, 125 C    124.05       15.46
ss, 27 C     129.55       16.10
ss, -40 C    116.87       16.44
ss, 125 C    145.09       15.50
ff, 27 C     95.50        16.02
ff, -40 C    78.32        16.37
ff, 125 C    110.53       15.42
sf, 27 C     102.80       16.20
sf, -40 C    92.14        16.51
sf, 125 C    115.36       15.62
fs, 27 C     122.55       15.92
fs, -40 C    111.86       16.29
fs, 125 C    134.64       15.25
===========  ===========  ==================

The row misses at every corner, by a factor of 2.4 to 4.5, and stands on ``signoff/pending``. The switch sets the time. switch_n16 has 108 Ohm at tt, 27 C (the switch datasheet), against the array's 14.4 Ohm, and one RC of 122.6 Ohm and 138.0 pF settles to 0.1 % in ln(1000) x 16.9 ns = 116.9 ns, 4.6 % above the simulated 111.5 ns. Meeting 32.5 ns would need about 34 Ohm in all, which leaves about 20 Ohm for the switch, five times less than switch_n16 has. The converter's plan sizes its switches so that R_SSL and R_FSL are about equal (the architecture, section 1.4), and in that regime the charge does not settle to 0.1 % within a phase. The plan's output resistance, sqrt(R_SSL^2 + R_FSL^2), stands for that partial settling, so the miss is a question for the sizing rather than for the array.

From the ideal source the array alone settles in 15.3 ns to 16.5 ns, 8.1 of its time constants at tt, 27 C (1.988 ns), within the 32.5 ns of phase 2 at every corner. One RC of 14.4 Ohm and 138.0 pF would take 13.7 ns, and the far units of the distributed array take 17 % longer. ``tests/test_settling_bench.py`` compares both figures at tt, 27 C with these single-RC figures, within 25 %, which catches a factor of 2, and checks that a 60 ns window prints no figure.

Hand calculation at tt, 27 C
----------------------------

The capacitance of ``capstack_power`` at 0.6 V is the sum of three parts.

===================================  ===============================================  =========
Part                                 Calculation                                      Value
===================================  ===============================================  =========
MiM (the kit's model, 2.0 fF/um2     16 x 2.0 fF/um2 x (30 + 0.15)^2 um2              29.09 pF
on the drawn size plus 0.15 um)
MOS in accumulation at 0.6 V         8 x 123 um x 14.42 um x 7.55 fF/um2              107.1 pF
wiring from TOP to BOT (Magic)       met1 and met2 bands under the met3 sheet         1.96 pF
sum                                                                                   138.2 pF
===================================  ===============================================  =========

The 7.55 fF/um2 is the plan's survey figure for the pfet in accumulation at 0.6 V (the architecture, section 1.3). Over the bounding box of 16594 um2 the sum gives 8.33 fF/um2. At 1.2 V the accumulation layer is strong, and the MOS part approaches the oxide's own capacitance, 3.9 x 8.854 pF/m / 4.23 nm = 8.16 fF/um2. That gives 115.8 pF, 146.8 pF in all and 8.85 fF/um2.

The n-well covers 16146 um2, and Magic counts 0.12 fF/um2 from the well to the substrate. That puts 1.94 pF on BOT, and alpha is 1.94 / 138.2 = 1.40 %. TOP meets the substrate only at the edges of its met3 sheet, whose perimeter of 2 x (127.4 + 124.0) um at Magic's 40.99 aF/um gives 20.6 fF, or 0.015 %.

The time constant is set by each pfet's gate and well, since the MiM units have only met3 and met4 in their path. Taken as poly from each strap to the middle of the device, a gate fed from both ends gives 48.2 ohm/sq x (123 / 2) / 14.42 / 2 = 103 ohm (the extraction gives 122 ohm). The well carries the charge from the taps on both sides across half the channel, 950 ohm/sq x (14.42 / 2) / 123 / 2 = 28 ohm. Each pfet holds 13.4 pF, and its own time constant is 131 ohm x 13.4 pF = 1.75 ns. The pfets hold 107.1 / 138.2 = 77.5 % of the array, and the capacitance-weighted mean of the branches is 1.36 ns. About 2 ohm of BOT wiring from the label on the ring to the bands is shared by the whole array and adds 2 ohm x 138 pF = 0.28 ns, which makes the hand figure 1.64 ns.

The matched array has 16 x 2.0 x (10 + 0.15)^2 = 3.30 pF of MiM and 0.27 pF of wiring, 3.57 pF in all. Its TOP sheet is enclosed by the dummies' plate and lies over the n-well, so no capacitance reaches the substrate from TOP. Its n-well of 5203 um2 puts 0.62 pF on BOT.

===================  =========  ===================
Figure               Hand       Extracted, tt, 27 C
===================  =========  ===================
c_low_pf             138.2      138.0
c_high_pf            146.8      147.7
density_low_ff_um2   8.33       8.318
density_high_ff_um2  8.85       8.902
alpha_bot_pct        1.40       1.360
alpha_top_pct        0.015      0.0168
tau_ns               1.64       1.988
c_matched_pf         3.57       3.562
matched_top_pct      0          0
===================  =========  ===================

``tests/test_capstack_bench.py`` compares every figure at tt, 27 C with the hand values, within 25 %. The time constant reads 21 % above the hand figure, the most of any figure.

Running the bench
-----------------

You can run the bench on the extracted arrays at one corner with::

    signoff sim signoff/skitile.toml capstack --corner tt_27

Bench ``settling`` runs the same way (``signoff sim signoff/skitile.toml settling --corner tt_27``). Leave out ``--corner`` to run every corner of ``signoff/skitile.limits.toml``. The command prints each corner's figures and the worst of each row, and leaves ``spec/table.md`` and ``spec/values.csv`` in its output folder under ``build/signoff/`` (or the folder that ``--out`` names). The compute budget page gives their run times.

Known limits
------------

The kit's pfet model carries no resistance in the accumulation layer or along the gate, so the time constant holds only the extraction's wiring, well and gate-head resistances. It is therefore the extraction's estimate. It stays below the row by a factor of 2.3.

Only ``capstack_power`` and ``capstack_matched`` are signed off. The other two combinations of the options passed drc and lvs in a trial build of all four combinations at 5 x 2 units of 12 um, with stacks of three and two rows, in ``signoff run`` on 2026-12-21. That run is not part of CI.

The matched array's MiM mismatch is in the kit's model (``sw_mm_cmim``), and no row of this release uses it. The front end's design decides which plate goes to its sensitive node. TOP sees no substrate, while BOT carries the n-well.

``capstack_matched_top`` reads exactly 0 % for the cell alone, because TOP's met3 sheet lies wholly inside the BOT frame. The measure works: a copy of the deck with 1 fF planted from TOP to SUB reads 0.028 % on the extracted array (``signoff sim tests/cases/bench_copy.toml copy -D deck=COPY --corner tt_27``, 2026-12-21), ``tests/test_capstack_bench.py`` reads the same plant back on the schematic (0.030 % of 3.297 pF), and the review of the landed primitives read 0.67 % with the n-well deleted. Any route of TOP out of the frame in a parent adds capacitance that this row cannot see, and the front end's bench must therefore read TOP's parasitic in place.
