Converter sizing
================

The sizing code picks the clock, the capacitors and the switch widths of the 4-cell 1/3X converter from figures of the library's own extracted cells. It follows the order of the loss model in the topology comparison poster (its Modeling & Optimization panel). It first sets the slow- and fast-switching-limit resistances R_SSL and R_FSL, and then the widths and the frequency that give the best worst-corner efficiency within the design targets. The result is one parameter file, ``skitile/data/design_point.toml``, from which the converter cell's schematic and layout will be built.

You remake the two characterisation tables with ``make characterise`` (about 45 s on 8 cores) and the design point with ``make sizing`` (under 1 s). ``make`` runs the sizing and prints its summary, and ``make test`` fails when the committed design point is not the one that the committed tables give.

Design point
------------

=========================  ==========================================================
Quantity                   Value
=========================  ==========================================================
Clock f                    6.25 MHz nominal, 5 MHz to 7.5 MHz with the 20 % spread
Phase-1 duty               0.6, less one 0.4 ns non-overlap in each phase
Each flying capacitor      6 x 3 MiM units of 30 um, 155.3 pF at 0.6 V (tt, 27 C), 98.22 x 189.83 um
All flying capacitance     1.242 nF at 0.6 V, 1.286 nF with C2 at 1.2 V
C_L                        4 arrays of 7 x 3 units, one beside each cell, 724.7 pF at 0.6 V, each 98.22 x 220.83 um
Area                       0.2624 mm2
=========================  ==========================================================

======  =========  =========  =======  ======  ======================================
Switch  Device     Width      Fingers  Finger  Conducts
======  =========  =========  =======  ======  ======================================
S1      pfet_01v8  28.2 um    6        4.70    phase 1, source and well at VIN
S2      pfet_01v8  44.9 um    10       4.49    phase 2, both ends at 2VIN/3
S3      nfet_01v8  21.0 um    4        5.25    phase 1, source at VOUT
S4      nfet_01v8  18.8 um    4        4.70    phase 2, source at 0
S5      nfet_01v8  18.8 um    4        4.70    never, held off (1/4X mode)
S6      nfet_01v8  21.0 um    4        5.25    phase 1, source at VOUT
S7      nfet_01v8  15.3 um    3        5.10    phase 1, source at 0
S8      nfet_01v8  25.8 um    5        5.16    phase 2, source at VOUT
======  =========  =========  =======  ======  ======================================

Every switch has L = 0.15 um, and its fingers follow ``Switch.sized``. The widths are shared in proportion to sqrt(rho / D) at ss_125, the corner at which switches shared that way are weakest. S5 is held off in this release and is drawn at S4's width until the 1/4X mode is sized.

Each capacitor is an array of units as in ``capstack_power``, whose 4 x 4 units give the capacitance of one unit. An array of r x c units takes the units' own extent plus 4.42 um in x and 4.53 um in y for its rings and bands, which a test checks against three drawn arrays. Both flying capacitors of a cell take the same array, so C2 at 1.2 V holds about 7 % more than C1 at 0.6 V. C_L is split into four arrays, one beside each cell, because the compute budget page asks for arrays of about the size of ``capstack_power`` in the extracted converter. The plan places one C_L between the cells, and the floorplan will settle it.

Figures at every corner
-----------------------

The table gives the design point at VIN = 1.8 V and 0.5 mA, from ``make sizing`` on the committed tables. Resistances, VOUT and ripple are read at the slowest clock (0.8 f), which is the worst case of VOUT and ripple, and the efficiency at both ends of the clock's range. Resistances are in Ohm, efficiency in % and ripple in mV. The ``_caplow`` rows take the switches of their corner with the kit's low MiM and MOS capacitance, the crossing of passives against transistors that no sign-off corner sets. The code checks all 15 crossings, and the table shows the two slow ones and fs_125_caplow, which has the least capacitance and so the highest ripple.

=============  =====  =====  =====  =====  ======  ============  ============  ============  ======
Corner         R_SSL  R_FSL  R_cap  R_out  VOUT    VOUT, 1.62 V  Eff. slowest  Eff. fastest  Ripple
=============  =====  =====  =====  =====  ======  ============  ============  ============  ======
tt_27          69.2   43.3   2.98   83.2   0.5584  0.4949        74.4          70.5          18.6
tt_n40         68.4   44.3   3.00   83.2   0.5584  0.4914        74.5          70.6          18.3
tt_125         70.6   44.6   2.93   85.1   0.5574  0.4949        73.4          69.7          19.2
ss_27          69.1   48.9   2.98   86.4   0.5568  0.4917        74.3          70.4          18.6
ss_n40         68.4   51.2   3.00   87.2   0.5564  0.4843        74.3          70.4          18.3
ss_125         70.5   50.2   2.94   88.3   0.5559  0.4924        73.9          70.0          19.1
ff_27          69.3   38.4   2.97   80.7   0.5597  0.4973        74.4          70.6          18.7
ff_n40         68.5   37.2   3.00   79.4   0.5603  0.4964        74.6          70.8          18.4
ff_125         70.7   40.7   2.93   83.1   0.5585  0.4966        69.9          66.6          19.2
sf_27          68.9   45.1   2.99   84.1   0.5580  0.4935        74.3          70.5          18.5
sf_n40         68.2   51.3   3.01   87.2   0.5564  0.4769        74.2          70.3          18.2
sf_125         70.2   44.7   2.95   84.9   0.5576  0.4951        73.9          70.1          19.0
fs_27          69.5   42.9   2.97   83.3   0.5583  0.4949        74.3          70.5          18.8
fs_n40         68.7   42.0   2.99   82.1   0.5589  0.4940        74.5          70.7          18.4
fs_125         71.1   45.3   2.92   85.9   0.5570  0.4942        72.4          68.7          19.4
ss_n40_caplow  70.0   51.2   3.13   88.6   0.5557  ..            74.2          70.4          18.7
ss_125_caplow  72.2   50.2   3.07   89.7   0.5551  ..            73.8          70.0          19.6
fs_125_caplow  72.9   45.3   3.05   87.5   0.5563  ..            72.3          68.7          19.9
=============  =====  =====  =====  =====  ======  ============  ============  ============  ======

The VOUT target binds at ss_125_caplow and the ripple target at fs_125_caplow. The lowest efficiency is 66.6 % at ff_125 with the fastest clock, where the leakage is largest. At VIN = 1.62 V, VOUT falls to 0.477 V at sf_n40, where S2 has 1.08 V of gate drive, which is near the low end of the front end's 0.47 V to 0.66 V rail.

Model
-----

Each corner is evaluated with its own row of the characterisation tables. The four cells share the load and C_L.

=================  ======================================================================================
Term               Expression
=================  ======================================================================================
R_SSL              (1/C1 + 1/C2) / (9 x 4 f), which is 4 / (9 C_fly f) with C_fly all the flying capacitance when C1 = C2
R_FSL              (1/9) sum(rho_i / (W_i D_i)) over S1 to S4 and S6 to S8, divided by 4 cells
R_cap              each array's series resistance in both phases, (1/9) 2 ESR (1/D1 + 1/D2) / 4, with ESR scaled from the 16-unit array
R_out, VOUT        R_out = sqrt(R_SSL^2 + (R_FSL + R_cap)^2) and VOUT = VIN/3 - R_out I_out
Duty               D1 = 0.6 - 0.4 ns x f, D2 = 0.4 - 0.4 ns x f
Transferred        VIN I_out / 3
Bottom plate       (alpha_bot + alpha_top) C_fly (VIN/3)^2 f, with both capacitors at C1's capacitance
Gate drive         1.5 sum(W_i qg_i) VIN f over the seven active switches, 4 cells
Switch leakage     V_off I_leak(V_off) W_i for the part of the period that the switch is off, with V_off = VIN/3, or 2VIN/3 for S2 and S5
Driver leakage     VIN W_i (I_leak,n + I_leak,p) / 8 at VIN, for all 8 drivers
Clock              22 uW at every corner
Ripple             0.135 I_out / (f C_L) at the slowest clock
Area               arrays' boxes x 1.05, switches and drivers at 4 um2 per um of width x 1.5, and 10000 um2
=================  ======================================================================================

The bench's parasitic ratios are taken over the array's capacitance at 0.6 V, and the junctions behind them do not grow with C2's 1.2 V, so the bottom-plate term counts C2 at C1's capacitance. R_cap is not in the plan's formulas. The array's series resistance (14.4 Ohm for 16 units at tt, 27 C, the capacitor stack datasheet) carries the charge of both phases, so it adds to R_FSL as a switch would. It is small at this point (3.0 Ohm).

The drivers' gate capacitance is half of the switches' own, which is the 1.5 of the gate drive term. For leakage, half of each driver's width is taken as off, with the mean of the nfet and pfet leakage at VIN. The drivers will be drawn at L = 0.25 um or more where their speed allows, which leaks less than this estimate.

Hand calculation at tt, 27 C
----------------------------

At f = 6.25 MHz and VIN = 1.8 V, one unit holds 138.04 / 16 = 8.627 pF at 0.6 V and 147.73 / 16 = 9.233 pF at 1.2 V. So C1 = 18 x 8.627 = 155.3 pF, C2 = 166.2 pF, and C_fly = 4 x (155.3 + 166.2) = 1286.0 pF.

R_SSL = 4 / (9 x 1286.0 pF x 6.25 MHz) = 4 / 0.07234 = 55.30 Ohm. The code's harmonic form gives 55.36 Ohm, since C1 and C2 differ.

The duties are D1 = 0.6 - 0.0025 = 0.5975 and D2 = 0.3975. With rho from the switch table ("rc", tt_27, 1.8 V):

======  ==========  ======  ========
Switch  rho         W       rho / W
======  ==========  ======  ========
S1      4483.2      28.2    158.98
S3      2079.7      21.0    99.03
S6      2079.7      21.0    99.03
S7      1134.2      15.3    74.13
S2      8624.0      44.9    192.07
S4      1134.2      18.8    60.33
S8      2079.7      25.8    80.61
======  ==========  ======  ========

Phase 1 sums to 431.17 Ohm and phase 2 to 333.01 Ohm. R_FSL = (431.17 / 0.5975 + 333.01 / 0.3975) / 9 / 4 = (721.6 + 837.8) / 36 = 43.32 Ohm.

The array's ESR scales to 14.404 x 16 / 18 = 12.80 Ohm, so R_cap = 2 x 12.80 x (1.674 + 2.516) / 36 = 2.980 Ohm. Then R_out = sqrt(55.30^2 + 46.30^2) = 72.12 Ohm and VOUT = 0.6 - 72.12 x 0.5 mA = 0.5639 V.

Conduction takes R_out I_out^2 = 72.12 Ohm x (0.5 mA)^2 = 18.03 uW of the 300.0 uW transferred. The input power is 300.0 uW transferred, 0.013772 x 8 x 155.3 pF x 0.36 V2 x 6.25 MHz = 38.50 uW of bottom plate, 1.5 x 4 x (101.9 um x 2.5765 + 73.1 um x 2.1363) fC/um x 1.8 V x 6.25 MHz = 28.26 uW of gate drive, 0.02 uW of leakage and 22 uW of clock, 388.8 uW in all. The output is 0.5639 V x 0.5 mA = 282.0 uW, so the efficiency is 72.53 %.

``tests/test_sizing.py`` holds the code's R_SSL, R_FSL, R_cap and VOUT within 0.5 % of these figures and the efficiency within 0.5 points, and shows that 2/9 for 4/9, one cell for four, a duty left out and the 50 % form each fall outside. It also sums the input power term by term at ff_125 with the fastest clock, where leakage is 22.6 uW, and holds the code's efficiency within 0.5 points of that sum.

Search
------

The code tries every nominal clock from 4 MHz to 20 MHz in steps of 0.25 MHz, every flying capacitor from 8 to 40 units that an array of 2 to 8 rows and columns can hold (18 of the 33 counts), and every total switch width per cell from 40 um to 400 um in steps of 5 um. Each count of units takes its smallest array, and each width is rounded to 0.1 um. For each clock, C_L takes the smallest array whose four copies hold the ripple within 20 mV at the slowest clock at every corner and crossing. A design is kept when it meets every design target:

====================  =================================  ===========================================
Target                Where                              Row it keeps margin to
====================  =================================  ===========================================
VOUT >= 0.555 V       slowest clock, every corner and    a, at least 0.54 V
                      crossing
Ripple <= 20 mV       slowest clock, every corner and    c, at most 30 mV
                      crossing
Efficiency >= 58 %    fastest clock, every corner        b, at least 55 %
Area <= 0.27 mm2      the design                         e, at most 0.3 mm2
====================  =================================  ===========================================

Of the kept designs, the code picks the one whose lowest efficiency over the 15 corners and the three clocks (slowest, nominal and fastest) is highest, and the smaller area breaks a tie. On the committed tables 4262 of 85410 designs are kept. When none is, the code names each target whose best figure still misses among the designs that meet all the others. The code stops with an error that names the culprit when a table lacks a row or a column, or holds a figure that is not a positive number. It never guesses a capacitor figure.

Quarter-width fault
-------------------

The code quarters each switch in turn at tt, 27 C, and S2 lowers VOUT most, as the plan expects. With S2 at 11.225 um in every cell, VOUT at 1.8 V is as below, from ``make sizing``. The last column gives the fastest clock of the spread, in steps of 0.01 f, at which VOUT is still below row a's 0.54 V.

======  =============  =============  =============  ============
Corner  Slowest clock  Nominal clock  Fastest clock  Below 0.54 V
======  =============  =============  =============  ============
tt_27   0.5446         0.5486         0.5509         no
tt_n40  0.5401         0.5437         0.5457         no
tt_125  0.5459         0.5502         0.5527         no
ss_27   0.5397         0.5434         0.5454         up to 0.81 f
ss_n40  0.5324         0.5355         0.5373         every clock
ss_125  0.5421         0.5461         0.5483         no
ff_27   0.5485         0.5529         0.5554         no
ff_n40  0.5465         0.5506         0.5529         no
ff_125  0.5487         0.5532         0.5559         no
sf_27   0.5406         0.5443         0.5463         no
sf_n40  0.5273         0.5302         0.5317         every clock
sf_125  0.5446         0.5487         0.5511         no
fs_27   0.5467         0.5509         0.5533         no
fs_n40  0.5453         0.5493         0.5516         no
fs_125  0.5465         0.5509         0.5535         no
======  =============  =============  =============  ============

ss_n40 and sf_n40 fall below 0.54 V at every clock within the spread, so the fault is predicted to be caught there. ss_27 catches it only with a clock at 0.81 f or slower. The fault entry itself needs the converter cell and the bench steady, and stands in ``signoff/pending`` until they exist.

Characterisation tables
-----------------------

``make characterise`` runs ``signoff sim signoff/characterise.toml``, a configuration that includes the sign-off configuration and adds the bench ``switch_table``, a stretch row for each figure (so that it lands in spec/values.csv) and every corner again with the kit's low capacitance. The bench ``benches/switch_table.sp`` holds ``switch_n16`` and ``switch_p34`` in the plan's four on-state bias cases with 50 mV across, swings their gates for the gate charge, and holds them off with VIN/3, 2VIN/3 and VIN across for the leakage. It runs at the 15 corners and at VIN = 1.62 V, 1.8 V and 1.98 V, once with the switches extracted with "rc" and once with "c", and ``skitile/data/switch_table.csv`` keeps the "rc" figures with the "c" on-resistances beside them. The bench ``capstack`` at 1.8 V on the 15 corners and their 15 crossings gives ``skitile/data/capstack_table.csv``.

==========  ===========  ===========  ==========
Case        "rc", tt_27  "c", tt_27   Switches
==========  ===========  ===========  ==========
nfet, 0     1134.2       790.5        S4, S7
nfet, VOUT  2079.7       1731.9       S3, S6, S8
pfet, VIN   4483.2       3432.0       S1
pfet, S2    8624.0       7556.0       S2
==========  ===========  ===========  ==========

The figures are resistance times width in Ohm um at 1.8 V. The design uses "rc", which counts the source and drain contacts twice (about 8 Ohm in switch_n16, the switch datasheet), so its margins are conservative by that much.

Known limits
------------

- The ripple formula comes from the plan's survey. A run with resistive switches at the plan's point gave about a tenth of it, so C_L is likely oversized. The cell bench's measured ripple replaces the formula once it exists, and C_L is resized from it.
- The clock's spread is taken as 20 % at every corner, and its power as 22 uW, the larger of the phase source's budgets. The clock generator's bench will give each corner's own frequency and power.
- The model takes R_out from the two limits and does not follow each phase's settling. The capacitor stack's settling row (the capacitor stack datasheet, section Settling) misses for that reason.
- The area allowances for wiring, drivers and logic stand until the floorplan exists. The clock budget covers the phase source only, and no term counts the cells' non-overlap generators yet.
- The driver leakage is an estimate (18.0 uW of the 22.6 uW at ff_125 with the fastest clock). The plan's one run of switches and drivers drew about 29 uW at about 130 um of switch per cell.
- S6's off-state leakage is bounded by the case with its source at 0, since its gate is 0.6 V below its source when it is off.
- The unit's capacitance comes from the 4 x 4 array. A 6 x 3 array has 0.2 % less MOS gate per unit, which would take 0.06 mV off VOUT at ss_125_caplow (0.07 mV above its target). Neither the 6 x 3 nor the 7 x 3 array has been through drc, lvs or bench capstack yet.
- S7 and S8 have odd finger counts (3 and 5), which no library switch has yet. ``Switch.sized`` draws them, and the cell's drc and lvs will be their first check.
