Converter sizing
================

The sizing code picks the clock, the capacitors and the switch widths of the 4-cell 1/3X converter from figures of the library's own extracted cells. It follows the order of the loss model in the topology comparison poster (its Modeling & Optimization panel). It first sets the slow- and fast-switching-limit resistances R_SSL and R_FSL, and then the widths and the frequency that give the best worst-corner efficiency within the design targets. The result is one parameter file, ``skitile/data/design_point.toml``, from which the converter cell's schematic and layout will be built.

You remake the two characterisation tables with ``make characterise`` (about 45 s on 8 cores) and the design point with ``make sizing`` (under 1 s). ``make`` runs the sizing and prints its summary, and ``make test`` fails when the committed design point is not the one that the committed tables give.

Design point
------------

=========================  ==========================================================
Quantity                   Value
=========================  ==========================================================
Clock f                    6.5 MHz nominal, 5.2 MHz to 7.8 MHz with the 20 % spread
Phase-1 duty               0.6, less one 0.4 ns non-overlap in each phase
Each flying capacitor      19 MiM units of 30 um, 163.9 pF at 0.6 V (tt, 27 C)
All flying capacitance     1.311 nF at 0.6 V, 1.357 nF with C2 at 1.2 V
C_L                        80 units, 690.2 pF at 0.6 V
Area                       0.2668 mm2
=========================  ==========================================================

======  =========  =========  =======  ======  ======================================
Switch  Device     Width      Fingers  Finger  Conducts
======  =========  =========  =======  ======  ======================================
S1      pfet_01v8  24.9 um    5        4.98    phase 1, source and well at VIN
S2      pfet_01v8  39.8 um    10       3.98    phase 2, both ends at 2VIN/3
S3      nfet_01v8  18.6 um    4        4.65    phase 1, source at VOUT
S4      nfet_01v8  16.7 um    5        3.34    phase 2, source at 0
S5      nfet_01v8  16.7 um    5        3.34    never, held off (1/4X mode)
S6      nfet_01v8  18.6 um    4        4.65    phase 1, source at VOUT
S7      nfet_01v8  13.6 um    4        3.40    phase 1, source at 0
S8      nfet_01v8  22.8 um    5        4.56    phase 2, source at VOUT
======  =========  =========  =======  ======  ======================================

Every switch has L = 0.15 um, and its fingers follow ``Switch.sized``. The widths are shared in proportion to sqrt(rho / D) at ss_125, the corner at which switches shared that way are weakest. S5 is held off in this release and is drawn at S4's width until the 1/4X mode is sized.

The capacitors are counted in units of the power array, one 30 um MiM unit with its share of the 4 x 4 array's bounding box (1037.1 um2). Both flying capacitors of a cell take the same units, so C2 at 1.2 V holds about 7 % more than C1 at 0.6 V. The arrays' shapes are left to the cell's layout.

Figures at every corner
-----------------------

The table gives the design point at VIN = 1.8 V and 0.5 mA, from ``make sizing`` on the committed tables. VOUT and ripple are read at the slowest clock (0.8 f), which is their worst case, and the efficiency at both ends of the clock's range. Resistances are in Ohm, efficiency in % and ripple in mV. The two ``_caplow`` rows take the switches of the slow corner with the kit's low MiM and MOS capacitance, the crossing of passives against transistors that no sign-off corner sets.

=============  =====  =====  =====  =====  ======  ============  ============  ============  ======
Corner         R_SSL  R_FSL  R_cap  R_out  VOUT    VOUT, 1.62 V  Eff. slowest  Eff. fastest  Ripple
=============  =====  =====  =====  =====  ======  ============  ============  ============  ======
tt_27          63.0   48.9   2.82   81.5   0.5592  0.4948        74.0          69.8          18.8
tt_n40         62.3   50.0   2.84   81.7   0.5591  0.4903        74.1          70.0          18.5
tt_125         64.3   50.4   2.78   83.5   0.5583  0.4951        73.1          69.0          19.4
ss_27          63.0   55.2   2.82   85.6   0.5572  0.4907        73.8          69.6          18.8
ss_n40         62.3   57.8   2.84   86.9   0.5565  0.4816        73.9          69.7          18.5
ss_125         64.2   56.7   2.78   87.5   0.5562  0.4919        73.4          69.2          19.3
ff_27          63.1   43.3   2.82   78.2   0.5609  0.4978        74.1          69.9          18.8
ff_n40         62.4   42.0   2.84   76.8   0.5616  0.4965        74.4          70.2          18.5
ff_125         64.4   46.0   2.78   80.8   0.5596  0.4972        70.1          66.3          19.4
sf_27          62.8   51.0   2.83   82.7   0.5587  0.4930        74.0          69.8          18.7
sf_n40         62.1   57.9   2.85   86.9   0.5566  0.4727        73.8          69.6          18.4
sf_125         64.0   50.5   2.79   83.3   0.5584  0.4952        73.5          69.3          19.2
fs_27          63.3   48.5   2.81   81.5   0.5593  0.4948        74.0          69.8          18.9
fs_n40         62.6   47.4   2.83   80.3   0.5599  0.4936        74.2          70.0          18.6
fs_125         64.8   51.2   2.77   84.3   0.5579  0.4943        72.1          68.1          19.6
ss_n40_caplow  63.8   57.8   2.96   88.1   0.5560  ..            73.8          69.6          18.9
ss_125_caplow  65.8   56.7   2.90   88.8   0.5556  ..            73.3          69.2          19.8
=============  =====  =====  =====  =====  ======  ============  ============  ============  ======

The VOUT target binds at ss_125_caplow, and the area is within 1.2 % of its target. The lowest efficiency is 66.3 % at ff_125 with the fastest clock, where the leakage is largest. At VIN = 1.62 V, VOUT falls to 0.473 V at sf_n40, where S2 has 1.08 V of gate drive, which is the low end of the front end's 0.47 V to 0.66 V rail.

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
Bottom plate       (alpha_bot + alpha_top) C_fly (VIN/3)^2 f
Gate drive         1.5 sum(W_i qg_i) VIN f over the seven active switches, 4 cells
Switch leakage     V_off I_leak(V_off) W_i for the part of the period that the switch is off, with V_off = VIN/3, or 2VIN/3 for S2 and S5
Driver leakage     VIN W_i (I_leak,n + I_leak,p) / 8 at VIN, for all 8 drivers
Clock              22 uW at every corner
Ripple             0.135 I_out / (f C_L) at the slowest clock
Area               arrays x 1.05, switches and drivers at 4 um2 per um of width x 1.5, and 10000 um2
=================  ======================================================================================

R_cap is not in the plan's formulas. The array's series resistance (14.4 Ohm for 16 units at tt, 27 C, the capacitor stack datasheet) carries the charge of both phases, so it adds to R_FSL as a switch would. It is small at this point (2.8 Ohm).

The drivers' gate capacitance is half of the switches' own, which is the 1.5 of the gate drive term. For leakage, half of each driver's width is taken as off, with the mean of the nfet and pfet leakage at VIN. The drivers will be drawn at L = 0.25 um or more where their speed allows, which leaks less than this estimate.

Hand calculation at tt, 27 C
----------------------------

At f = 6.5 MHz and VIN = 1.8 V, one unit holds 138.04 / 16 = 8.627 pF at 0.6 V and 147.73 / 16 = 9.233 pF at 1.2 V. So C1 = 19 x 8.627 = 163.9 pF, C2 = 175.4 pF, and C_fly = 4 x (163.9 + 175.4) = 1357.4 pF.

R_SSL = 4 / (9 x 1357.4 pF x 6.5 MHz) = 4 / 0.07941 = 50.37 Ohm. The code's harmonic form gives 50.43 Ohm, since C1 and C2 differ.

The duties are D1 = 0.6 - 0.0026 = 0.5974 and D2 = 0.3974. With rho from the switch table ("rc", tt_27, 1.8 V):

======  ==========  ======  ========
Switch  rho         W       rho / W
======  ==========  ======  ========
S1      4483.2      24.9    180.05
S3      2079.7      18.6    111.81
S6      2079.7      18.6    111.81
S7      1134.2      13.6    83.40
S2      8624.0      39.8    216.68
S4      1134.2      16.7    67.92
S8      2079.7      22.8    91.22
======  ==========  ======  ========

Phase 1 sums to 487.07 Ohm and phase 2 to 375.82 Ohm. R_FSL = (487.07 / 0.5974 + 375.82 / 0.3974) / 9 / 4 = (815.3 + 945.7) / 36 = 48.92 Ohm.

The array's ESR scales to 14.404 x 16 / 19 = 12.13 Ohm, so R_cap = 2 x 12.13 x (1.674 + 2.516) / 36 = 2.824 Ohm. Then R_out = sqrt(50.37^2 + 51.74^2) = 72.21 Ohm and VOUT = 0.6 - 72.21 x 0.5 mA = 0.5639 V.

Conduction takes R_out I_out^2 = 72.21 Ohm x (0.5 mA)^2 = 18.05 uW of the 300.0 uW transferred. The input power is 300.0 uW transferred, 0.013772 x 1357.4 pF x 0.36 V2 x 6.5 MHz = 43.74 uW of bottom plate, 1.5 x 4 x (90.3 um x 2.5765 + 64.7 um x 2.1363) fC/um x 1.8 V x 6.5 MHz = 26.04 uW of gate drive, 0.02 uW of leakage and 22 uW of clock, 391.8 uW in all. The output is 0.5639 V x 0.5 mA = 281.9 uW, so the efficiency is 71.96 %.

``tests/test_sizing.py`` holds the code's R_SSL, R_FSL, R_cap and VOUT within 0.5 % of these figures, and shows that 2/9 for 4/9, one cell for four, a duty left out and the 50 % form each fall outside. It also sums the input power term by term at ff_125 with the fastest clock, where leakage is 20 uW, and holds the code's efficiency within 0.5 points of that sum.

Search
------

The code tries every nominal clock from 4 MHz to 20 MHz in steps of 0.25 MHz, every flying capacitor from 8 to 40 units and every total switch width per cell from 40 um to 400 um in steps of 5 um. Each width is rounded to 0.1 um. For each clock, C_L takes the fewest units that hold the ripple within 20 mV at the slowest clock at every corner and crossing. A design is kept when it meets every design target:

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

Of the kept designs, the code picks the one whose lowest efficiency over the 15 corners and the three clocks (slowest, nominal and fastest) is highest, and the smaller area breaks a tie. On the committed tables 6101 of 156585 designs are kept. The code stops with an error that names the culprit when a table lacks a row or a column, or holds a figure that is not a positive number. It never guesses a capacitor figure.

Quarter-width fault
-------------------

The code quarters each switch in turn at tt, 27 C, and S2 lowers VOUT most. With S2 at 9.95 um in every cell, VOUT at 1.8 V is:

======  =============  =============  =============
Corner  Slowest clock  Nominal clock  Fastest clock
======  =============  =============  =============
tt_27   0.5421         0.5453         0.5470
tt_n40  0.5366         0.5394         0.5409
tt_125  0.5439         0.5473         0.5492
ss_27   0.5362         0.5390         0.5406
ss_n40  0.5274         0.5298         0.5311
ss_125  0.5393         0.5424         0.5441
ff_27   0.5469         0.5504         0.5523
ff_n40  0.5444         0.5476         0.5494
ff_125  0.5473         0.5509         0.5530
sf_27   0.5372         0.5401         0.5417
sf_n40  0.5214         0.5236         0.5247
sf_125  0.5422         0.5454         0.5473
fs_27   0.5446         0.5480         0.5498
fs_n40  0.5429         0.5460         0.5478
fs_125  0.5447         0.5482         0.5501
======  =============  =============  =============

ss_n40 and sf_n40 fall below row a's 0.54 V at every clock within the spread, so the fault is predicted to be caught there. tt_n40, ss_27, ss_125 and sf_27 catch it only with a clock near the slow end. The fault entry itself needs the converter cell and the bench steady, and stands in ``signoff/pending`` until they exist.

Characterisation tables
-----------------------

``make characterise`` runs ``signoff sim signoff/characterise.toml``, a configuration that includes the sign-off configuration and adds the bench ``switch_table``, a stretch row for each figure (so that it lands in spec/values.csv) and the two crossing corners. The bench ``benches/switch_table.sp`` holds ``switch_n16`` and ``switch_p34`` in the plan's four on-state bias cases with 50 mV across, swings their gates for the gate charge, and holds them off with VIN/3, 2VIN/3 and VIN across for the leakage. It runs at the 15 corners and at VIN = 1.62 V, 1.8 V and 1.98 V, once with the switches extracted with "rc" and once with "c", and ``skitile/data/switch_table.csv`` keeps the "rc" figures with the "c" on-resistances beside them. The bench ``capstack`` at 1.8 V on the 15 corners and the two crossings gives ``skitile/data/capstack_table.csv``.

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
- The area allowances for wiring, drivers and logic stand until the floorplan exists.
- S6's off-state leakage is bounded by the case with its source at 0, since its gate is 0.6 V below its source when it is off.
