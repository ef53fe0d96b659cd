Converter sizing
================

The sizing code picks the clock, the capacitors and the switch widths of the 4-cell 1/3X converter from figures of the library's own extracted cells. It follows the order of the loss model in the topology comparison poster (its Modeling & Optimization panel). It first sets the slow- and fast-switching-limit resistances R_SSL and R_FSL, and then the widths and the frequency that give the best worst-corner efficiency within the design targets. The result is one parameter file, ``skitile/data/design_point.toml``, from which the converter cell's schematic is rendered and its layout will be built.

You remake the switch and capacitor tables with ``make characterise`` (about 45 s on 8 cores), the converter cell's table with ``make characterise-cell`` (about 2.5 minutes on 8 cores), and the design point with ``make sizing`` (under 1 s). ``make`` runs the sizing and prints its summary, and ``make test`` fails when the committed design point is not the one that the committed tables give.

Design point
------------

=========================  ==========================================================
Quantity                   Value
=========================  ==========================================================
Clock f                    4.5 MHz nominal, 3.6 MHz to 5.4 MHz with the 20 % spread
Phase-1 duty               0.6, less one 0.4 ns non-overlap in each phase
Each flying capacitor      5 x 5 MiM units of 30 um, 215.7 pF at 0.6 V (tt, 27 C), 162.02 x 158.83 um
All flying capacitance     1.726 nF at 0.6 V, 1.786 nF with C2 at 1.2 V
C_L                        4 arrays of 4 x 2 units, one beside each cell, 276.1 pF at 0.6 V, each 66.32 x 127.53 um
Area                       0.2663 mm2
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
tt_27          69.2   43.2   2.14   82.7   0.5586  0.4952        75.7          72.3          18.1
tt_n40         68.4   44.2   2.16   82.7   0.5587  0.4917        75.8          72.4          17.8
tt_125         70.6   44.6   2.11   84.7   0.5577  0.4952        74.8          71.4          18.7
ss_27          69.1   48.9   2.14   85.9   0.5571  0.4920        75.5          72.1          18.1
ss_n40         68.4   51.1   2.16   86.7   0.5567  0.4846        75.6          72.1          17.8
ss_125         70.5   50.1   2.11   87.7   0.5561  0.4927        75.2          71.8          18.6
ff_27          69.3   38.3   2.14   80.2   0.5599  0.4975        75.7          72.3          18.2
ff_n40         68.5   37.1   2.16   79.0   0.5605  0.4966        75.9          72.6          17.9
ff_125         70.7   40.7   2.11   82.6   0.5587  0.4968        71.2          68.2          18.7
sf_27          68.9   45.1   2.15   83.6   0.5582  0.4938        75.6          72.2          18.0
sf_n40         68.2   51.2   2.16   86.6   0.5567  0.4773        75.5          72.1          17.7
sf_125         70.2   44.7   2.12   84.4   0.5578  0.4954        75.2          71.8          18.5
fs_27          69.5   42.9   2.13   82.8   0.5586  0.4952        75.6          72.3          18.2
fs_n40         68.7   41.9   2.15   81.6   0.5592  0.4943        75.8          72.4          17.9
fs_125         71.1   45.3   2.10   85.4   0.5573  0.4945        73.7          70.4          18.9
ss_n40_caplow  70.0   51.1   2.25   88.0   0.5560  ..            75.5          72.1          18.2
ss_125_caplow  72.2   50.1   2.20   89.2   0.5554  ..            75.1          71.7          19.1
fs_125_caplow  72.9   45.3   2.19   87.0   0.5565  ..            73.5          70.4          19.3
=============  =====  =====  =====  =====  ======  ============  ============  ============  ======

VOUT is lowest at ss_125_caplow (0.4 mV above its target) and the ripple highest at fs_125_caplow. The lowest efficiency is 68.2 % at ff_125 with the fastest clock, where the leakage is largest. At VIN = 1.62 V, VOUT falls to 0.477 V at sf_n40, where S2 has 1.08 V of gate drive, which is near the low end of the front end's 0.47 V to 0.66 V rail.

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
Ripple             k I_out / (f C_L) at the slowest clock, k from the cell bench (below)
Area               arrays' boxes x 1.05, switches and drivers at 4 um2 per um of width x 1.5, and 10000 um2
=================  ======================================================================================

The bench's parasitic ratios are taken over the array's capacitance at 0.6 V, and the junctions behind them do not grow with C2's 1.2 V, so the bottom-plate term counts C2 at C1's capacitance. R_cap is not in the plan's formulas. The array's series resistance (14.4 Ohm for 16 units at tt, 27 C, the capacitor stack datasheet) carries the charge of both phases, so it adds to R_FSL as a switch would. It is small at this point (3.0 Ohm).

The ripple factor k comes from the converter cell's bench (the converter cell datasheet, section Ripple for the sizing). For each of its records, at the design point's slowest clock at every corner and crossing, one cell's ripple is taken over I_out / 4 and f times that cell's C_L array, and a quarter of that stands for four cells 90 degrees apart, as the impulse model of the transfers gives at a duty of 0.6. k is the largest over the records, 0.0360 at sf_n40_caplow, about a quarter of the plan's survey figure of 0.135. The cell bench holds its own design point's capacitors, so the design point and the cell's table were remade in turn until the point stopped moving. Scaling the ripple as 1 / C_L from the measured array reads high for a smaller array, since the flying capacitors then hold a larger share of the output's capacitance.

The drivers' gate capacitance is half of the switches' own, which is the 1.5 of the gate drive term. For leakage, half of each driver's width is taken as off, with the mean of the nfet and pfet leakage at VIN. The drivers will be drawn at L = 0.25 um or more where their speed allows, which leaks less than this estimate.

Hand calculation at tt, 27 C
----------------------------

At f = 4.5 MHz and VIN = 1.8 V, one unit holds 138.04 / 16 = 8.627 pF at 0.6 V and 147.73 / 16 = 9.233 pF at 1.2 V. So C1 = 25 x 8.627 = 215.7 pF, C2 = 230.8 pF, and C_fly = 4 x (215.7 + 230.8) = 1786.0 pF.

R_SSL = 4 / (9 x 1786.0 pF x 4.5 MHz) = 4 / 0.07233 = 55.30 Ohm. The code's harmonic form gives 55.36 Ohm, since C1 and C2 differ.

The duties are D1 = 0.6 - 0.0018 = 0.5982 and D2 = 0.3982. With rho from the switch table ("rc", tt_27, 1.8 V):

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

Phase 1 sums to 431.17 Ohm and phase 2 to 333.01 Ohm. R_FSL = (431.17 / 0.5982 + 333.01 / 0.3982) / 9 / 4 = (720.8 + 836.3) / 36 = 43.25 Ohm.

The array's ESR scales to 14.404 x 16 / 25 = 9.219 Ohm, so R_cap = 2 x 9.219 x (1.672 + 2.511) / 36 = 2.142 Ohm. Then R_out = sqrt(55.30^2 + 45.39^2) = 71.54 Ohm and VOUT = 0.6 - 71.54 x 0.5 mA = 0.5642 V.

Conduction takes R_out I_out^2 = 71.54 Ohm x (0.5 mA)^2 = 17.89 uW of the 300.0 uW transferred. The input power is 300.0 uW transferred, 0.013772 x 8 x 215.7 pF x 0.36 V2 x 4.5 MHz = 38.50 uW of bottom plate, 1.5 x 4 x (101.9 um x 2.5765 + 73.1 um x 2.1363) fC/um x 1.8 V x 4.5 MHz = 20.35 uW of gate drive, 0.02 uW of leakage and 22 uW of clock, 380.9 uW in all. The output is 0.5642 V x 0.5 mA = 282.1 uW, so the efficiency is 74.07 %.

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

Of the kept designs, the code picks the one whose lowest efficiency over the 15 corners and the three clocks (slowest, nominal and fastest) is highest, and the smaller area breaks a tie. On the committed tables 6835 of 85410 designs are kept. When none is, the code names each target whose best figure still misses among the designs that meet all the others. The code stops with an error that names the culprit when a table lacks a row or a column, or holds a figure that is not a positive number. It never guesses a capacitor figure.

Quarter-width fault
-------------------

The code quarters each switch in turn at tt, 27 C, and S2 lowers VOUT most, as the plan expects. With S2 at 11.225 um in every cell, VOUT at 1.8 V is as below, from ``make sizing``. The last column gives the fastest clock of the spread, in steps of 0.01 f, at which VOUT is still below row a's 0.54 V.

======  =============  =============  =============  ============
Corner  Slowest clock  Nominal clock  Fastest clock  Below 0.54 V
======  =============  =============  =============  ============
tt_27   0.5450         0.5490         0.5514         no
tt_n40  0.5405         0.5442         0.5462         no
tt_125  0.5463         0.5506         0.5531         no
ss_27   0.5401         0.5438         0.5459         no
ss_n40  0.5328         0.5360         0.5378         every clock
ss_125  0.5425         0.5465         0.5488         no
ff_27   0.5489         0.5533         0.5558         no
ff_n40  0.5469         0.5510         0.5534         no
ff_125  0.5490         0.5536         0.5563         no
sf_27   0.5410         0.5447         0.5468         no
sf_n40  0.5277         0.5306         0.5323         every clock
sf_125  0.5449         0.5491         0.5515         no
fs_27   0.5470         0.5513         0.5537         no
fs_n40  0.5457         0.5497         0.5520         no
fs_125  0.5468         0.5513         0.5539         no
======  =============  =============  =============  ============

ss_n40 and sf_n40 fall below 0.54 V at every clock within the spread, so the fault is predicted to be caught there, and at no other corner. ss_27 comes within 0.1 mV of the row at the slowest clock. The fault entry itself needs the converter cell and the bench steady, and stands in ``signoff/pending`` until they exist.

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

``make characterise-cell`` runs bench ``cell`` of the same configuration on the converter cell's schematic, at the design point's slowest clock (``--at freq=...``), at the 15 corners and their 15 crossings, and writes ``skitile/data/cell_table.csv`` with the clock and the arrays that it was made at. ``tests/test_converter.py`` fails when that is not the committed design point.

The figures are resistance times width in Ohm um at 1.8 V. The design uses "rc", which counts the source and drain contacts twice (about 8 Ohm in switch_n16, the switch datasheet), so its margins are conservative by that much.

Known limits
------------

- The ripple factor is one cell's measured ripple taken over to four cells by the impulse model. The 4-cell converter's bench steady gives the figure that counts, and the schematic cell has no wiring or wells.
- The clock's spread is taken as 20 % at every corner, and its power as 22 uW, the larger of the phase source's budgets. The clock generator's bench will give each corner's own frequency and power. Device mismatch in the phase source spreads the clock far wider than this, and the sizing holds none of it.
- The model takes R_out from the two limits and does not follow each phase's settling. The capacitor stack's settling row (the capacitor stack datasheet, section Settling) misses for that reason.
- The area allowances for wiring, drivers and logic stand until the floorplan exists. The clock budget covers the phase source only. The converter cell's bench draws 1.4 uW more per cell than the sizing's gate drive at tt, 27 C, which the non-overlap generator and the drivers' first stages use (the converter cell datasheet).
- The driver leakage is an estimate (18.0 uW of the 22.6 uW at ff_125 with the fastest clock). The plan's one run of switches and drivers drew about 29 uW at about 130 um of switch per cell.
- S6's off-state leakage is bounded by the case with its source at 0, since its gate is 0.6 V below its source when it is off.
- The unit's capacitance comes from the 4 x 4 array. A 5 x 5 array runs its pfets under stacks of three and two rows, which holds 0.5 % less MOS gate per unit, and would take about 0.1 mV off VOUT at ss_125_caplow (0.4 mV above its target). ``capstack_fly`` (5 x 5) and ``capstack_load`` (4 x 2) pass drc, lvs and pex in ``signoff run``, and no bench measures them on their own.
- S7 and S8 have odd finger counts (3 and 5), which no library switch has yet. ``Switch.sized`` draws them, and the converter cell's drc and lvs will be their first check.
