Switch cells
============

The converter's power switches are built from two library cells. Each is one
multi-finger device with shared source and drain inside a guard ring tied to B.
``switch_n16`` serves as S3, S6 and S8, whose source sits at VOUT, and
``switch_p34`` serves as S2, the weakest switch because its gate drive is only
2VIN/3 (the architecture, section 1.2).

==========  =========  =======  ========  =======  =======
Cell        Device     Fingers  Finger W  L        Total W
==========  =========  =======  ========  =======  =======
switch_n16  nfet_01v8  2        8.0 um    0.15 um  16 um
switch_p34  pfet_01v8  4        8.5 um    0.15 um  34 um
==========  =========  =======  ========  =======  =======

=====  =========================================================
Port   Connects
=====  =========================================================
D      drain of every finger
G      gate of every finger
S      source of every finger
B      body of every finger and the guard ring (n-well for the pfet)
=====  =========================================================

Figures
-------

The bench ``benches/switch.sp`` prints four figures, each normalised to the
cell's total width. Both resistances are read with 50 mV from drain to source.
The gate charge is the charge that the gate source delivers while the gate
swings over the whole supply in 100 ps, with drain, source and body held.

=============  ======  ================================================================
Figure         Unit    Bias
=============  ======  ================================================================
ron_n_ohm_um   Ohm um  source at VDD/3 (0.6 V at 1.8 V), gate at VDD, B at 0
ron_p_ohm_um   Ohm um  source at 2VDD/3, drain 50 mV below it, gate at 0, B at the source
qg_n_fc_um     fC/um   gate from 0 to VDD, D, S and B at 0
qg_p_fc_um     fC/um   gate from VDD to 0, D, S and B at VDD
=============  ======  ================================================================

The deck holds one transient of 1 ns. The resistances are read at 0.9 ns from
the DC currents of two switches that never move. Each gate current drives a
current source into 1 F, so that node reads the charge directly in fC/um. The
deck loads no models and sets no temperature, so sign-off and
``skitile/spice.py`` can supply both.

You can run the bench on the schematics at every corner with::

    .venv/bin/python -m skitile.spice benches/switch.sp ron_n_ohm_um ron_p_ohm_um qg_n_fc_um qg_p_fc_um

It runs one ngspice for each corner of ``signoff/skitile.limits.toml``, four at
a time, and keeps each run's deck and log under ``build/spice/switch/``. One run
takes about 11 s of CPU. The transient itself takes 0.13 s, and the rest is
ngspice reading the kit's models.

Hand calculation of the resistances
-----------------------------------

In triode with a small drop, the square law gives

.. math::

   R_{on} W = R_{sd} W + \frac{L_{eff}}{\mu C_{ox} (V_{GS} - V_T - V_{DS}/2)}

where the first term is the series resistance of the source and drain. The
channel term at tt, 27 C is taken from the survey figure less the series term.
It is then moved to each corner by the ratios of effective length, overdrive
and mobility, using the kit's figures below. They come from the bins
``nshort_model.8`` and ``pshort_model.8`` (L from 0.15 um to 0.18 um, W at
least 7 um) in ``libs.tech/combined/continuous/models_fet.spice`` and from the
corner files beside it.

==========================================  ====================  ====================
Kit figure                                  nfet_01v8             pfet_01v8
==========================================  ====================  ====================
toxe                                        4.148 nm              4.23 nm
L_eff = L - 2 lint at tt                    0.126 um              0.178 um
L_eff at ss (polycd +5.5 nm)                +8.7 %                +6.2 %
V_T at the bias, tt, 27 C                   0.819 V               0.803 V
R_sd W = rdsw + 2 rsh x 0.14 um (Ohm um)    66 + 127 = 193        548 + 429 = 977
V_T shift of the corner (delvto)            +22 mV ss, +40 mV fs  +83 mV sf, +22 mV ss
V_T temperature, (kt1 + kt2 V_BS) / tnom    -0.65 mV/K            -2.28 mV/K
mobility against 27 C (ute, ua1, ub1, uc1)  0.681 at 125 C        1.285 at -40 C
==========================================  ====================  ====================

The nfet's threshold includes the body effect of its source at 0.6 V. By hand,
vth0 with its length term (0.439 V), the lpe0 term (0.285 V) and the k1 and k2
body terms (0.093 V) give 0.817 V. The pfet's bin has too many short-channel
terms to follow by hand, so its threshold is the one that ngspice reports for
one finger at this bias. The mobility ratios evaluate the bin's own mobility
law at the bias. In the nfet's bin, ute and its length term cancel, and the
temperature dependence lives in ua1 instead.

Note that the kit's ``sf`` section makes the nfet fast and the pfet slow, and
``fs`` the reverse. That is why the pfet's worst corner is sf.

For the nfet, ss at 125 C is worst, because it combines the longest channel
with the lowest mobility. Its threshold is 0.819 + 0.0222 - 0.0076 - 0.0639 =
0.770 V (the -0.0076 V is the bin's length terms at the longer channel), so the
overdrive is 0.405 V against 0.356 V at tt, 27 C. Then

.. math::

   R_{on} W = 193 + (1643 - 193) \times 1.087 \times \frac{0.356}{0.405} / 0.681 = 2230\ \Omega\,\mu m

The same steps give 2190 Ohm um at fs, 125 C.

For the pfet, sf at -40 C is worst, because the threshold rises by 83 mV at sf
and by 152 mV at -40 C, to 1.038 V. The overdrive falls from 0.372 V to
0.137 V, and the mobility gain does not make up for it.

.. math::

   R_{on} W = 977 + (7452 - 977) \times \frac{0.372}{0.137} / 1.285 = 14700\ \Omega\,\mu m

Hand calculation of the gate charge
-----------------------------------

The gate charge is the oxide capacitance over the channel plus the overlap and
fringe capacitance, less the part of the swing that the surface potential takes:

.. math::

   \frac{Q_g}{W} = C_{ox} L_{cv} (V_{DD} - \Delta\psi_s) + (C_{gso} + C_{gdo} + C_{gsl} + C_{gdl} + 2 C_f) V_{DD}

with L_cv = L - 2 dlc. In the nfet, the surface potential moves from 0.75 V in
depletion at 0 V (from vfbcv = -1 V and ndep = 1.7e17 cm^-3) to about
2 phi_F + 0.1 V = 0.96 V in strong inversion, so Delta psi_s is about 0.2 V.
The pfet is taken to mirror it.

=====================================  ============  ============
Kit figure                             nfet_01v8     pfet_01v8
=====================================  ============  ============
C_ox = eps_ox / toxe                   8.32 fF/um2   8.16 fF/um2
L_cv = L - 2 dlc                       0.130 um      0.156 um
C_ox L_cv                              1.084 fF/um   1.273 fF/um
overlap and fringe, tt                 0.493 fF/um   0.148 fF/um
overlap and fringe, ff (toxe 4.0 nm)   0.511 fF/um   0.153 fF/um
Q_g / W at ff, hand                    2.65 fC/um    2.31 fC/um
=====================================  ============  ============

The kit's corners move neither toxe nor dlc in the channel term. Only the
overlap terms scale with the corner's oxide, so ff is the worst corner. The
hand figure stays above every schematic corner because it leaves out the depth
of the inversion layer below the oxide. It also leaves out the threshold's fall
with temperature, which adds 1 % (nfet) and 8 % (pfet) from 27 C to 125 C at ff.

Gate wiring
-----------

The extracted cells add the capacitance of the gate's own wiring: the poly ends, the met1 straps and the bar that joins them. Magic extracts 3.32 fF from G to the other nets of ``switch_n16`` and 4.60 fF in ``switch_p34``. Over the full swing that adds 3.32 fF x 1.8 V / 16 um = 0.373 fC/um and 4.60 fF x 1.8 V / 34 um = 0.244 fC/um, which the extracted runs below show exactly (2.664 - 2.291 and 2.142 - 1.899 fC/um at tt, 27 C). On-resistance does not change, because the cells are extracted without wire resistance.

Limits
------

You can size the converter against these limits, which the extracted cells must meet at every corner. Each limit is the hand-calculated worst corner, with the gate wiring for the gate charge, plus about 10 % for the resistances and 5 % for the gate charges, rounded up. The gate charge's hand figure already lies 10 % to 13 % above the schematic runs, so its own margin is smaller. The margin covers the square law's error where the overdrive is small.

=============  =================  ==========  ===========  ================================
Figure         Hand worst corner  Hand value  Limit (max)  Extracted worst
=============  =================  ==========  ===========  ================================
ron_n_ohm_um   ss, 125 C          2230        2500         2297 (ss, 125 C)
ron_p_ohm_um   sf, -40 C          14700       16500        14730 (sf, -40 C)
qg_n_fc_um     ff                 3.02        3.2          2.726 (ff, 125 C)
qg_p_fc_um     ff                 2.55        2.7          2.350 (ff, 125 C)
=============  =================  ==========  ===========  ================================

Extracted figures
-----------------

These come from the whole ``signoff run signoff/skitile.toml`` of 2026-12-21, which simulated bench ``switch`` on Magic's extracted netlists with parasitics "c" at VDD = 1.8 V (verdict SIGNOFF OPEN, every switch row met).

===========  ============  ============  ==========  ==========
Corner       ron_n_ohm_um  ron_p_ohm_um  qg_n_fc_um  qg_p_fc_um
===========  ============  ============  ==========  ==========
tt, 27 C     1646          7439          2.664       2.142
tt, -40 C    1330          9805          2.647       2.046
tt, 125 C    1966          6180          2.688       2.282
ss, 27 C     1969          8806          2.623       2.086
ss, -40 C    1719          12210         2.604       1.997
ss, 125 C    2297          7053          2.651       2.217
ff, 27 C     1278          6327          2.705       2.202
ff, -40 C    952           7918          2.692       2.098
ff, 125 C    1850          5480          2.726       2.350
sf, 27 C     1489          9173          2.690       2.086
sf, -40 C    1194          14730         2.674       1.991
sf, 125 C    1796          6930          2.714       2.226
fs, 27 C     1845          6355          2.638       2.200
fs, -40 C    1507          7499          2.621       2.102
fs, 125 C    2174          5634          2.663       2.337
===========  ============  ============  ==========  ==========

Schematic figures
-----------------

These are schematic runs, made with ``skitile/spice.py`` on 2026-12-21 by the
command above at VDD = 1.8 V.

===========  ============  ============  ==========  ==========
Corner       ron_n_ohm_um  ron_p_ohm_um  qg_n_fc_um  qg_p_fc_um
===========  ============  ============  ==========  ==========
tt, 27 C     1646          7439          2.291       1.899
tt, -40 C    1330          9805          2.274       1.802
tt, 125 C    1966          6180          2.315       2.038
ss, 27 C     1969          8806          2.250       1.842
ss, -40 C    1719          12210         2.231       1.753
ss, 125 C    2297          7053          2.278       1.974
ff, 27 C     1278          6327          2.332       1.959
ff, -40 C    952           7918          2.319       1.855
ff, 125 C    1850          5480          2.353       2.107
sf, 27 C     1489          9173          2.317       1.842
sf, -40 C    1194          14730         2.301       1.748
sf, 125 C    1796          6930          2.341       1.983
fs, 27 C     1845          6355          2.265       1.956
fs, -40 C    1507          7499          2.248       1.858
fs, 125 C    2174          5634          2.290       2.094
===========  ============  ============  ==========  ==========

The pfet is worst when cold, because its threshold rises by 2.3 mV/K as it
cools and its small overdrive shrinks much faster than its mobility grows. The
nfet has more overdrive, so its mobility decides and it is worst when hot.

Comparison with the survey
--------------------------

The architecture's survey figures (section 1.2) were made at tt, 27 C with the
same biases. The gate charges there are given per volt, so they are multiplied
by 1.8 V here.

=============  ======  ========  ==========
Figure         Survey  This run  Difference
=============  ======  ========  ==========
ron_n_ohm_um   1643    1646      +0.2 %
ron_p_ohm_um   7452    7439      -0.2 %
qg_n_fc_um     2.286   2.291     +0.2 %
qg_p_fc_um     1.890   1.899     +0.5 %
=============  ======  ========  ==========

The survey's 14.8 kOhm um for S2 at sf, -40 C agrees with the 14730 Ohm um
above. ``tests/test_switch_bench.py`` holds the tt, 27 C run to the survey
within 5 %.
