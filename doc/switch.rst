Switch cells
============

The converter's power switches are built from library cells of one kind. Each
is one multi-finger device with shared source and drain inside a guard ring
tied to B. ``switch_n16`` serves as S3, S6 and S8, whose source sits at VOUT,
and ``switch_p34`` serves as S2, the weakest switch because its gate drive is
only 2VIN/3 (the architecture, section 1.2). ``switch_n10`` and ``switch_p39``
are the smallest nfet and the largest pfet switch of the plan's sizing point
(S7 and S2, the architecture, section 1.4). They show that the cell takes the
converter's sizes, and ``signoff run`` checks their drc, lvs and pex as it
checks the others. No bench measures them.

==========  =========  =======  ========  =======  =======  ============
Cell        Device     Fingers  Finger W  L        Total W  Area
==========  =========  =======  ========  =======  =======  ============
switch_n16  nfet_01v8  4        4.0 um    0.15 um  16 um    41.95 um2
switch_p34  pfet_01v8  8        4.25 um   0.15 um  34 um    70.38 um2
switch_n10  nfet_01v8  2        5.0 um    0.15 um  10 um    37.54 um2
switch_p39  pfet_01v8  10       3.9 um    0.15 um  39 um    79.89 um2
==========  =========  =======  ========  =======  =======  ============

The areas are those of the whole ``signoff run signoff/skitile.toml`` of
2026-12-21 (bounding box, ring included).

``Switch.sized(name, kind, total_width, length)`` in ``skitile/cells.py``
gives the switch of the fewest fingers that adds up to a total width, each
finger at most 5.35 um wide (see "Current density" below) and on the 10 nm
grid. Magic draws a finger's half width on the 5 nm grid, so a finger of
4.875 um would come out as 4.88 um. The cell refuses such a width rather
than let the layout and schematic differ.

=====  =====  ==============================================================
Port   Layer  Connects
=====  =====  ==============================================================
D      met2   drain of every finger, on the bus above the device
G      met1   gate of every finger, on the straps and the bar on the left
S      met3   source of every finger, on the bus below the device
B      met1   body of every finger and the guard ring (n-well for the pfet)
=====  =====  ==============================================================

Layout and current path
-----------------------

Magic draws the device (``skitile/switch.py`` asks for ``viasrc 0``) with
met1 and mcon over its drain stripes only, and li alone over its source
stripes. Current leaves every stripe along its whole length:

- Each drain stripe has via1 from end to end at about the least pitch
  (0.32 um), under a met2 tine 0.34 um wide. The tines run up, across the top
  gate strap, to the drain bus.
- Each source stripe has a stack of mcon, via1 and via2 about every 1 um
  (``STACK_PITCH``, the least spacing), each with its own met1 and met2 pad.
  A met3 tine 0.33 um wide over the stacks runs down, across the bottom gate
  strap, to the source bus.

The drain and source tines lie on different metals, and the source stripe
carries metal only at its stacks. That keeps the coupling from drain to source
below the first release's (see "Wiring capacitance"). The gate pads that
Magic draws at both ends of the fingers are joined by a met1 strap 0.14 um
wide through each row of pads, and the two straps by a bar 0.14 um wide on
the left. Each bus lies 0.4 um beyond its strap, and the ring keeps 0.5 um
from everything drawn.

``tests/test_switch.py`` reads every built switch. Each drain stripe must
carry via1 and each source stripe via2 from near each end, with no gap of
twice the least spacing. The test also measures each tine and bus where the
current leaves it (see below).

Current density
---------------

The converter's peak switch current is about 1 mA for 16 um of switch width,
which is 62.5 uA for each um of finger. The kit's limits come from the
technology LEF of the kit's standard cells
(``libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef``, the
DCCURRENTDENSITY and ACCURRENTDENSITY of LAYER met1, via, met2, via2, met3
and mcon), at Tj = 90 C. The LEF gives no limit for li.

=====  ===================  =================
Layer  Average current      RMS current
=====  ===================  =================
met1   2.8 mA/um            6.1 mA/um
met2   2.8 mA/um            6.1 mA/um
met3   6.8 mA/um            14.9 mA/um
mcon   0.36 mA per cut
via1   0.29 mA per cut
via2   0.48 mA per cut
=====  ===================  =================

The switch keeps its met2 within 2.0 mA/um at the peak current
(``DESIGN_DENSITY_MA_PER_UM``), 71 % of met2's average limit. An inner stripe
carries two half fingers, so a drain tine carries at most
2 x 62.5 uA/um x W_finger at its top end. The tine of 0.34 um alone would
allow fingers of 2.0 x 0.34 / 0.125 = 5.44 um. The stripe's met1 lies in
parallel with the tine (both 0.125 Ohm/sq, tied by via1 every 0.32 um) and
carries 0.26/0.60 of the current, which climbs into met2 at the stripe's top.
Held within via1's 0.29 mA even through the last via1 alone, that share
allows 0.29 x 0.60 / 0.26 / 0.125 = 5.35 um, the widest finger
(``WIDEST_FINGER``). The buses are sized to carry the whole switch's peak
current within 2.0 mA/um where it leaves them, and are at least 0.5 um tall.

At 1 mA per 16 um, the worst places are these. Each figure is drawn from the
cell's own dimensions, and ``tests/test_switch.py`` measures the tine widths,
the bus heights and the densities in the built layout, which must agree with
the figures below within 1 %.

===========================  ===============================  ==================================  ==========
Place                        switch_n16 (4 x 4.0 um, 1.0 mA)  switch_p34 (8 x 4.25 um, 2.125 mA)  Limit
===========================  ===============================  ==================================  ==========
inner stripe's current       2 x 0.25 = 0.50 mA               2 x 0.266 = 0.531 mA                -
met2 drain tine, 0.34 um     0.50 / 0.34 = 1.47 mA/um         0.531 / 0.34 = 1.56 mA/um           2.8 mA/um
met1 drain stripe, 0.26 um   0.50 / 0.60 = 0.83 mA/um         0.531 / 0.60 = 0.89 mA/um           2.8 mA/um
via1 on a drain stripe       0.50 / 12 = 0.042 mA             0.531 / 13 = 0.041 mA               0.29 mA
last via1 of a drain stripe  at most 0.22 mA                  at most 0.23 mA                     0.29 mA
stack (mcon, via1, via2)     0.50 / 4 = 0.125 mA              0.531 / 4 = 0.133 mA                0.29 mA
met3 source tine, 0.33 um    0.50 / 0.33 = 1.52 mA/um         0.531 / 0.33 = 1.61 mA/um           6.8 mA/um
li source stripe, 0.17 um    0.076 / 0.17 = 0.45 mA/um        0.082 / 0.17 = 0.48 mA/um           none given
drain bus (met2)             1.0 / 0.50 = 2.00 mA/um          2.125 / 1.065 = 2.00 mA/um          2.8 mA/um
source bus (met3)            1.0 / 0.50 = 2.00 mA/um          2.125 / 1.065 = 2.00 mA/um          6.8 mA/um
===========================  ===============================  ==================================  ==========

Each of a finger's 12 or 13 via1 cuts carries its own 0.32 um of stripe. Each
stack carries the stretch of source stripe around it, about 1.2 um, and the li
next to a stack carries half of that stretch. A stack's limit is that of its
via1, the least of its three cuts. No figure reaches the average limit even at
the peak current, and none comes near the RMS limit. The worst is the drain
bus at 71 % of met2's average limit, at a current that flows only in the
switch's own phase.

Figures
-------

The bench ``benches/switch.sp`` prints four figures, each normalised to the
cell's total width. Both resistances are read with 50 mV from drain to source,
at 0.9 ns of a 1 ns transient, from the DC currents of two switches that never
move.

=============  ======  ================================================================
Figure         Unit    Bias
=============  ======  ================================================================
ron_n_ohm_um   Ohm um  source at VDD/3 (0.6 V at 1.8 V), gate at VDD, B at 0
ron_p_ohm_um   Ohm um  source at 2VDD/3, drain 50 mV below it, gate at 0, B at the source
qg_n_fc_um     fC/um   gate from 0 to VDD, D, S and B at 0
qg_p_fc_um     fC/um   gate from VDD to 0, D, S and B at VDD
=============  ======  ================================================================

The gate charge is the charge that each gate source delivers while its gate
swings over the whole supply in 100 ps. The deck integrates the current of
each gate source over the swing alone, from 0.1 ns to 0.9 ns, prints the
result in coulombs as ``charge_n`` and ``charge_p``, and divides it by the
width as qg_n_fc_um = -1e15 charge_n / width_n and
qg_p_fc_um = 1e15 charge_p / width_p. The deck loads no models and sets no
temperature, so signoff supplies both. Its widths (width_n, width_p) are the
cells' total widths, which ``tests/test_switch_bench.py`` holds to
``skitile/cells.py``.

The table holds two runs made on 2026-12-21 at VDD = 1.8 V and all 15
corners, ``signoff sim signoff/skitile.toml switch`` on Magic's netlists
extracted with parasitics "c" and
``signoff sim signoff/skitile.toml switch --schematic`` on the schematics. The
on-resistances are the same in both runs, because the extraction adds no
resistance.

===========  ============  ============  ==========  ==========  ==========  ==========
Corner       ron_n_ohm_um  ron_p_ohm_um  qg_n_fc_um  qg_n_fc_um  qg_p_fc_um  qg_p_fc_um
             both runs     both runs     extracted   schematic   extracted   schematic
===========  ============  ============  ==========  ==========  ==========  ==========
tt, 27 C     1731.9        7556          2.5758      2.2962      2.136       1.9087
tt, -40 C    1524.6        9841.1        2.5558      2.2761      2.039       1.8117
tt, 125 C    1996          6308.8        2.6042      2.3246      2.2756      2.0483
ss, 27 C     2056.1        8976.6        2.5299      2.2503      2.0799      1.8526
ss, -40 C    1818.8        12304         2.5085      2.2289      1.9894      1.762
ss, 125 C    2374.6        7230.3        2.5606      2.2809      2.2126      1.9852
ff, 27 C     1446.2        6392.1        2.6231      2.3435      2.1958      1.9685
ff, -40 C    1129.2        7918.4        2.6047      2.3251      2.0919      1.8645
ff, 125 C    1751.4        5545.6        2.6487      2.3691      2.3419      2.1145
sf, 27 C     1559.4        9352.8        2.604       2.3244      2.0771      1.8497
sf, -40 C    1358          14800         2.584       2.3044      1.9818      1.7545
sf, 125 C    1816.4        7095.4        2.6315      2.3519      2.2175      1.9902
fs, 27 C     1952.9        6443.5        2.5479      2.2683      2.1961      1.9687
fs, -40 C    1745.5        7532.6        2.5278      2.2482      2.0977      1.8704
fs, 125 C    2219.4        5740.6        2.5771      2.2975      2.333       2.1057
===========  ============  ============  ==========  ==========  ==========  ==========

You can size the converter against the rows ``switch_ron_n``,
``switch_ron_p``, ``switch_qg_n`` and ``switch_qg_p``, which the extracted
cells must meet at every corner. Each limit was set for the first release as
the hand-calculated worst corner, with the gate wiring for the gate charge,
plus about 10 % for the resistances and 5 % for the gate charges, rounded up. The limits stand as they were set. The hand
values below are this layout's, whose narrower fingers fall in other bins of
the models and whose gate wiring is smaller.

=============  =================  ==========  ===========  ================================
Figure         Hand worst corner  Hand value  Limit (max)  Extracted worst
=============  =================  ==========  ===========  ================================
ron_n_ohm_um   ss, 125 C          2286        2500         2375 (ss, 125 C)
ron_p_ohm_um   sf, -40 C          14272       16500        14800 (sf, -40 C)
qg_n_fc_um     ff                 2.93        3.2          2.649 (ff, 125 C)
qg_p_fc_um     ff                 2.54        2.7          2.342 (ff, 125 C)
=============  =================  ==========  ===========  ================================

Note that the kit's ``sf`` section makes the nfet fast and the pfet slow, and
``fs`` the reverse. The pfet is worst when cold, because its small overdrive
shrinks faster than its mobility grows. The nfet has more overdrive, so its
mobility decides and it is worst when hot.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The extracted cells add the capacitance of their own wiring. Magic extracts
these (``signoff extract signoff/skitile.toml switch_n16 switch_p34``,
2026-12-21), against the first release's layouts extracted the same way
(commit 1460b27):

==========  ================  =======================  ==================  =========================
Cell        G to other nets   first release            D to S              first release
==========  ================  =======================  ==================  =========================
switch_n16  2.49 fF           3.32 fF                  2.94 fF             3.46 fF
switch_p34  4.30 fF           4.60 fF                  6.11 fF             7.03 fF
==========  ================  =======================  ==================  =========================

``tests/test_switch.py`` extracts both cells and holds them within the first
release's figures. The gate's wiring is the poly ends, the pads and straps and
the bar. Over the full swing it adds 2.488 fF x 1.8 V / 16 um = 0.280 fC/um
and 4.299 fF x 1.8 V / 34 um = 0.228 fC/um. The two runs differ by
2.5758 - 2.2962 = 0.2796 fC/um and 2.136 - 1.9087 = 0.2273 fC/um at tt,
27 C, which agrees with the wiring within 0.001 fC/um.

Hand calculation at tt, 27 C
----------------------------

In triode with a small drop, the on-resistance is the series resistance of
source and drain plus the channel term of the square law with the model's
velocity saturation and inversion-layer depth:

.. math::

   R_{on} W = R_{sd} W + \frac{W}{W_{eff}} \cdot
   \frac{L_{eff} \left(1 + \dfrac{V_{DS}}{E_{sat} L_{eff}}\right)}
        {\mu_{eff} \, C_{inv} \, (V_{GS} - V_T - V_{DS}/2)}

Both biases have V_GS = 1.2 V (the pfet's in magnitude) and V_DS = 50 mV.
The netlists place every finger as its own device, so the parameters are
those of the bins for a finger W from 3 um to 5 um (``nshort_model.24`` and
``pshort_model.24`` in the kit's ``models_fet.spice``). For the nfet they give
L_eff = 0.1261 um, W / W_eff = 1.0111, V_GS - V_T - V_DS/2 = 0.3627 V,
mu_eff = 308.8 cm2/Vs, C_inv = 8.005 fF/um2 and E_sat L_eff = 1.349 V. For
the pfet they give L_eff = 0.1780 um, W / W_eff = 1.0034, 0.3843 V,
94.1 cm2/Vs, 7.902 fF/um2 and 2.396 V. R_sd W is the model's rdsw term plus
the subcircuit's source and drain resistors outside the model.

==========  ================  =====================  ==================  =======================  ==========
Switch      R_sd W (Ohm um)   Channel term (Ohm um)  Hand R_on W         Simulated, schematic     Difference
==========  ================  =====================  ==================  =======================  ==========
switch_n16  195.8             1475                   1671 Ohm um         1731.9 Ohm um            -3.5 %
switch_p34  959.4             6378                   7337 Ohm um         7556 Ohm um              -2.9 %
==========  ================  =====================  ==================  =======================  ==========

The hand figure leaves out the model's smoothing of V_DS toward V_dsat, which
makes most of the difference. Worked the same way at the worst corners, the
hand figures also lie 3.6 % to 3.7 % below the schematic run, and the worst
corners agree. A factor of 2 or a missing width in the bench would show as a
difference of 50 % or more.

The gate charge is the oxide capacitance over the channel plus the overlap and
fringe capacitance, less the part of the swing that the surface potential
takes (about 0.2 V):

.. math::

   \frac{Q_g}{W} = C_{ox} L_{cv} (V_{DD} - \Delta\psi_s) + (C_{gso} + C_{gdo} + C_{gsl} + C_{gdl} + 2 C_f) V_{DD}

The kit's corners move neither toxe nor dlc in the channel term, and only the
overlap terms scale with the corner's oxide, so ff is the worst corner.

=====================================  ============  ============
Kit figure                             nfet_01v8     pfet_01v8
=====================================  ============  ============
C_ox L_cv, with L_cv = L - 2 dlc       1.084 fF/um   1.273 fF/um
overlap and fringe, ff (toxe 4.0 nm)   0.511 fF/um   0.153 fF/um
Q_g / W at ff, hand                    2.65 fC/um    2.31 fC/um
=====================================  ============  ============

The hand figure stays above every schematic corner, because it leaves out the
depth of the inversion layer below the oxide.

Running the bench
-----------------

You can run the bench on the extracted cells at one corner with::

    signoff sim signoff/skitile.toml switch --corner tt_27

Add ``--schematic`` to run the schematics, and leave out ``--corner`` to run
every corner of ``signoff/skitile.limits.toml``. The command runs one ngspice
for each corner, prints each corner's figures and the worst of each row, and
leaves ``spec/table.md`` and ``spec/values.csv`` under
``build/signoff/skitile.sim.switch/`` (or the folder that ``--out`` names),
with each corner's deck and log in ``spec/switch/``. Its run time is given in
the compute budget page.

Extraction with rc
------------------

The converter is signed off on netlists extracted with parasitics "rc", so its
sizing takes the switches' figures from such netlists. The switch rows stay
signed off with "c". The variable ``switch_parasitics`` of
``signoff/skitile.toml`` sets the extraction of switch_n16 and switch_p34, and
you can run the bench on their "rc" netlists with::

    signoff sim signoff/skitile.toml switch -D switch_parasitics=rc

"rc" adds three things to the on-resistance: Magic's contact resistance of
each licon (185 Ohm a cut to n diffusion and 585 Ohm to p diffusion, from the
kit's ``sky130A.tech``), the diffusion between each gate edge and its contact
row (120 Ohm/sq and 197 Ohm/sq), and the wiring. The kit's subcircuits also
add rsh x nrd at each end of every finger, with the default nrd = nrs =
0.14 / w, because neither netlist sets them. rsh is 89.1 / w + 443.5 Ohm for
the nfet and 361 / w + 1489 Ohm for the pfet (w in um). The "c" netlist
carries that model term as well, so it is the part of "rc" that counts the
contact twice.

By hand, switch_n16 has 11 licons on each of its 5 stripes. Its three drain
stripes carry 1/4, 1/2 and 1/4 of the current and its two source stripes 1/2
each, so each resistance is weighted by the squares of those shares:

==================================================  ==========
Part of "rc" in switch_n16                          Resistance
==================================================  ==========
licons, 185 / 11 Ohm a stripe x (3/8 + 1/2)         14.72 Ohm
diffusion, 120 x 0.165 / 4 Ohm a terminal x 8/16    2.48 Ohm
source stacks (17.2 Ohm each, 4 on each stripe)     2.15 Ohm
li between the stacks                               1.08 Ohm
drain mcon and via1                                 0.46 Ohm
drain tines and bus (met2)                          0.40 Ohm
source tines and bus (met3)                         0.22 Ohm
total                                               21.5 Ohm
simulated, "rc" less "c" at tt, 27 C                21.74 Ohm
==================================================  ==========

The same count gives 27.1 Ohm for switch_p34 (22.85 Ohm of licons, 1.91 Ohm of
diffusion and 2.3 Ohm of wiring) against 31.41 Ohm simulated, 14 % low. That
difference was not traced further. The model term is 2 x 16.30 Ohm / 4 fingers
= 8.15 Ohm in switch_n16 and 2 x 51.85 Ohm / 8 = 12.96 Ohm in switch_p34. A
copy of each "rc" netlist with nrd = nrs = 0 on every transistor reads
8.02 Ohm and 13.07 Ohm less at tt, 27 C, within 1.5 % of the hand figures.
``tests/test_switch_bench.py`` holds both comparisons (within 20 % and 10 %),
and holds the gate charges on "rc" within 1 % of "c". They agree within
0.06 % at every corner.

The table holds three runs made on 2026-12-21 at VDD = 1.8 V and all 15
corners: ``signoff sim signoff/skitile.toml switch`` ("c"), the same with
``-D switch_parasitics=rc`` ("rc"), and the "rc" netlists of
``signoff extract signoff/skitile.toml switch_n16 switch_p34 -D
switch_parasitics=rc`` with nrd = nrs = 0 added to every transistor, run with
``signoff sim tests/cases/switch_netlists.toml switch --schematic -D
netlists=FOLDER`` ("rc", no model term). The last two columns of each switch
give the resistance that "rc" adds to "c" and the model term's share of it.

switch_n16 (ron_n_ohm_um):

===========  ============  ============  ============  ============  ============
Corner       "c"           "rc"          "rc", no      rc less c     model term
             (Ohm um)      (Ohm um)      model term    (Ohm)         (Ohm)
===========  ============  ============  ============  ============  ============
tt, 27 C     1731.9        2079.7        1951.3        21.74         8.02
tt, -40 C    1524.6        1871.6        1743.7        21.69         7.99
tt, 125 C    1996          2344.4        2215.6        21.78         8.05
ss, 27 C     2056.1        2405.2        2276.7        21.82         8.03
ss, -40 C    1818.8        2167.1        2039.2        21.77         7.99
ss, 125 C    2374.6        2724.3        2595.3        21.86         8.06
ff, 27 C     1446.2        1793.1        1664.8        21.68         8.02
ff, -40 C    1129.2        1474.1        1346.5        21.56         7.97
ff, 125 C    1751.4        2099.1        1970.3        21.73         8.05
sf, 27 C     1559.4        1906.2        1777.9        21.67         8.02
sf, -40 C    1358          1704          1576.1        21.62         7.99
sf, 125 C    1816.4        2163.9        2035.2        21.72         8.04
fs, 27 C     1952.9        2302.2        2173.7        21.83         8.03
fs, -40 C    1745.5        2094.2        1966.2        21.79         8.00
fs, 125 C    2219.4        2569.2        2440.2        21.86         8.06
===========  ============  ============  ============  ============  ============

switch_p34 (ron_p_ohm_um):

===========  ============  ============  ============  ============  ============
Corner       "c"           "rc"          "rc", no      rc less c     model term
             (Ohm um)      (Ohm um)      model term    (Ohm)         (Ohm)
===========  ============  ============  ============  ============  ============
tt, 27 C     7556          8624          8179.5        31.41         13.07
tt, -40 C    9841.1        10922         10472         31.79         13.24
tt, 125 C    6308.8        7370.3        6928.4        31.22         13.00
ss, 27 C     8976.6        10048         9602.3        31.51         13.11
ss, -40 C    12304         13391         12938         31.97         13.32
ss, 125 C    7230.3        8294.7        7851.7        31.31         13.03
ff, 27 C     6392.1        7455.7        7012.8        31.28         13.03
ff, -40 C    7918.4        8992.9        8545.5        31.60         13.16
ff, 125 C    5545.6        6603.5        6162.9        31.11         12.96
sf, 27 C     9352.8        10428         9980.3        31.62         13.17
sf, -40 C    14800         15902         15443         32.41         13.50
sf, 125 C    7095.4        8159.1        7716.4        31.29         13.02
fs, 27 C     6443.5        7507.6        7064.6        31.30         13.03
fs, -40 C    7532.6        8602.7        8157.1        31.47         13.11
fs, 125 C    5740.6        6800.8        6359.3        31.18         12.99
===========  ============  ============  ============  ============  ============

The converter is sized and signed off with the model term in, so its margins
are conservative by about 8 Ohm for each 16 um of nfet and 13 Ohm for each
34 um of pfet. Should a converter row miss by less than that double count
alone, its pending row starts with 'tool:' and names this case.

Known limits
------------

The bench runs at VDD = 1.8 V only.

The pex check extracts the switches with parasitics "c", so the switch rows
see no wiring or contact resistance. "Extraction with rc" above gives what
"rc" adds. Most of the wiring's part lies in the source stacks, whose single
mcon is the largest resistance. More stacks or two mcons to a stack would
lower it, but each adds metal beside the drain's and raises the coupling from
drain to source.

ron_n_ohm_um at ss, 125 C keeps 5 % from its limit, against 8.8 % in the
first release. The fingers of 4 um fall in another bin of the nfet model than
the first release's fingers of 8 um, one whose narrow-width terms raise the
nfet's figure.

``tests/test_switch_bench.py`` holds the schematic run at tt, 27 C to the
survey figures of the architecture, section 1.2, within 5 %. The survey gives
no finger width, and ron_n_ohm_um reads 1731.9 Ohm um against its 1643 Ohm um,
5.4 % above. The test lists that figure as a miss that does not fail CI, and
the hand calculation checks its scale instead.
