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
4.875 um would come out as 4.88 um; the cell refuses such a width rather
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
so each um of finger carries 62.5 uA at the peak. The kit's limits come from
the technology LEF of the kit's standard cells
(``libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef``, the
DCCURRENTDENSITY and ACCURRENTDENSITY of LAYER met1, via, met2, via2, met3
and mcon), at Tj = 90 C:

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

The LEF gives no limit for li. The switch keeps its met2 within 2.0 mA/um at
the peak current (``DESIGN_DENSITY_MA_PER_UM``), 71 % of met2's average
limit. The average current of a switch is well below its peak, because each
switch conducts only in its own phase. An inner stripe carries two half
fingers, so a drain tine carries at most 2 x 62.5 uA/um x W_finger at its
top end. With the tine 0.34 um wide, the tine alone would allow fingers of
2.0 x 0.34 / 0.125 = 5.44 um. The stripe's met1 carries 0.26/0.60 of that
current beside the tine and hands it to met2 at the stripe's top; held within
via1's 0.29 mA even through the last via1 alone, it allows
0.29 x 0.60 / 0.26 / 0.125 = 5.35 um, the widest finger (``WIDEST_FINGER``). The buses are sized to carry the whole switch's
peak current within 2.0 mA/um where it leaves them, and are at least 0.5 um
tall.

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

The met1 of a drain stripe lies in parallel with its tine, since via1 ties
them every 0.32 um. Both have 0.125 Ohm/sq, so they share the stripe's
current in proportion to their widths (0.26 um and 0.34 um), and met1 carries
at most I / 0.60 um. At the top of the stripe, met1's share (0.26/0.60 of
the current, 0.22 mA in switch_n16) must climb into met2. Even if the last
via1 carried all of it, it would stay under 0.29 mA. Each of the finger's
12 or 13 via1 cuts carries its own 0.32 um of stripe. Each stack carries the
stretch of source stripe around it, about 1.2 um, and the li next to a stack
carries the half of that stretch on one side of it. A stack's limit is its
via1's, the least of its three cuts.

No figure reaches the average limit even at the peak current, and no figure
comes near the RMS limit. The worst is the drain bus at 71 % of met2's
average limit, at a current that flows only in the switch's own phase. The first
release drew a whole finger's current along 4 um of a 0.26 um met1 stripe,
close to 2 mA/um.

Wiring resistance
~~~~~~~~~~~~~~~~~

The pex check extracts the switches with parasitics "c", so the benches see
no wiring resistance. By hand, from the sheet and cut resistances of the
kit's nominal technology LEF (``sky130_fd_sc_hd__nom.tlef``: li 12.8, met1
and met2 0.125, met3 0.047 Ohm/sq; mcon 9.3, via1 4.5, via2 3.41 Ohm a cut),
each resistance below is weighted by the share of the current through it:

======================================================  ==========  ==========
Part                                                    switch_n16  switch_p34
======================================================  ==========  ==========
source stacks (17.2 Ohm each, 4 on each source stripe)  2.15 Ohm    1.07 Ohm
li between stacks (a stretch fed along its length)      1.08 Ohm    0.58 Ohm
drain mcon and via1                                     0.46 Ohm    0.25 Ohm
drain tines and bus (met2)                              0.40 Ohm    0.30 Ohm
source tines and bus (met3)                             0.22 Ohm    0.14 Ohm
total                                                   4.3 Ohm     2.3 Ohm
on-resistance at tt, 27 C (bench, schematic)            108 Ohm     222 Ohm
======================================================  ==========  ==========

So the wiring adds about 4 % to switch_n16 and 1 % to switch_p34, and most of
it is the source stacks, whose single mcon is the largest resistance. More
stacks or two mcons to a stack would lower it, but each adds metal beside the
drain's and brings the coupling from drain to source above the first
release's. A trial with two mcons to a stack gave 3.38 fF and 7.00 fF against
3.46 fF and 7.03 fF.

A second estimate came from a copy of ``signoff/skitile.toml`` that extracts
the two switches with parasitics "rc" (``signoff sim`` at tt_27, 2026-12-21).
There ron_n_ohm_um reads 2080 against 1732 on the schematic, 22 Ohm more in
switch_n16, and the first release's layout reads 1901 against 1646, 16 Ohm
more. Most of it is not wiring. Magic's extraction rules put 185 Ohm on each
licon to n diffusion and 585 Ohm on each to p diffusion
(``libs.tech/magic/sky130A.tech``), and the device's contacts are the same in
both layouts. Whether the kit's models already hold that resistance in their
rdsw was not settled, so the bench stays on parasitics "c". In that run the
gate-charge figure of switch_p34 was unusable (1.3e10 fC/um), and its cause
was not looked into.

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
deck loads no models and sets no temperature, so signoff supplies both.
Its widths (width_n, width_p) are the cells' total widths, which
``tests/test_switch_bench.py`` holds to ``skitile/cells.py``.

You can run the bench on the schematics at every corner with::

    signoff sim signoff/skitile.toml switch --schematic

It runs one ngspice for each corner of ``signoff/skitile.limits.toml``, prints
each corner's figures and the worst of each row, and keeps each run's deck and
log under ``build/signoff/skitile.sim.switch/spec/switch/``, with the figures
in ``spec/values.csv``. Add ``--corner tt_27`` for one corner, or leave out
``--schematic`` to run the extracted cells. One run takes about 1 s of wall
time, of which ngspice takes 0.3 s (``doc/compute.rst``).

Hand calculation of the resistances
-----------------------------------

The hand figures are worked from the kit's model parameters as written, so
they check the bench's scale without any simulation. They use the bins
``nshort_model.24`` and ``pshort_model.24`` (L from 0.15 um to 0.18 um, finger
W from 3 um to 5 um) and the subcircuits ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8``, all in
``libs.tech/combined/continuous/models_fet.spice``, with the corner files
``parameters_fet_tt.spice``, ``parameters_fet_ss.spice`` and
``parameters_fet_sf.spice`` beside it. The netlists place every finger as its
own device, so the bin is chosen by the finger's drawn W (4.0 um and 4.25 um),
not by the cell's total width. The equations are BSIM4's for the bins'
settings (version = 4.5, mobmod = 0, rdsmod = 0, tempmod = 0). Each parameter
is binned as

.. math::

   P = P_0 + \frac{P_L}{L_{eff}} + \frac{P_W}{W_{eff}} + \frac{P_P}{L_{eff} W_{eff}}

with L_eff = L - 2 lint and W_eff = W - 2 wint in m (binunit = 2). Note that
the width and cross terms of these bins are each about as large as the result
and of opposite sign, so the binned values must be carried to four digits. The
nfet's ute at tt, for example, is -21.70 + 23.65 + 15.23 - 17.67 = -0.49, and
its eta0 is 0.4763 - 0.4756 - 0.3554 + 0.3554 = 0.0007.

In triode with a small drop, the square law with the model's velocity
saturation and inversion-layer depth gives

.. math::

   R_{on} W = R_{sd} W + \frac{W}{W_{eff}} \cdot
   \frac{L_{eff} \left(1 + \dfrac{V_{DS}}{E_{sat} L_{eff}}\right)}
        {\mu_{eff} \, C_{inv} \, (V_{GS} - V_T - V_{DS}/2)}

where R_sd is the series resistance of source and drain, E_sat = 2 v_sat /
mu_eff, and C_inv is the oxide capacitance with the depth of the inversion
charge added to the oxide. Both biases have V_GS = 1.2 V (the pfet's in
magnitude) and V_DS = 50 mV. The nfet's body is 0.6 V below its source
(V_BS = -0.6 V), and the pfet's body is at its source.

Both bins have tnom = 30 C, so 27 C carries a small temperature term too. Of
the terms that set the resistance, the corners move only delvto, lint (by
polycd) and wint (by activecd), because the subcircuits leave the corner
files' mobility, saturation velocity and oxide multipliers commented out. At
ss the changed lint and wint also move every binned parameter through L_eff
and W_eff. Note that the kit's ``sf`` section makes the nfet fast and the pfet
slow, and ``fs`` the reverse. That is why the pfet's worst corner is sf. The
nfet is worst at ss, 125 C, where its channel is longest and its mobility
lowest.

Threshold
~~~~~~~~~

The surface potential is phi = 0.4 V + V_t ln(ndep / n_i) = 0.819 V at tnom
(ndep = 1.7e17 cm^-3, n_i = 1.85e10 cm^-3), and V_bi - phi = 0.185 V
(nsd = 1e20 cm^-3). After binning, the nfet has k1 = 0.904 and k2 = -0.124 at
tt (0.900 and -0.124 at ss), lpe0 = 103 nm and lpeb = -70.8 nm. Its dvt0 is 0,
so it has no short-channel term. The pfet's short-channel and DIBL terms use
theta(x) = 0.5 / (cosh x - 1) of x = dvt1 L_eff / l_t and dsub L_eff / l_t,
where l_t = sqrt(3 toxe X_dep) = 31.6 nm at V_BS = 0 (X_dep = 78.9 nm). That
gives theta = 0.293 (dvt0 = 4.4955, dvt1 = 0.294) and 0.393 (dsub = 0.260,
eta0 = 0.303). The corner's delvto is the corner file's shift times the
subcircuit's size factors, 15 mV x 1.590 for the nfet at ss and -37 mV x 2.341
for the pfet at sf. The temperature term uses kt1 + kt2 V_BS = -0.227 V (nfet,
tt), -0.234 V (nfet, ss) and -0.694 V (pfet), with T / tnom - 1 = -0.0099 at
27 C, 0.3134 at 125 C and -0.2309 at -40 C. Each term below is rounded, so a
column can sum to 0.2 mV off its V_T.

==================================================================  =========  ==========  =========  ==========
Term of V_T (V)                                                     n tt 27 C  n ss 125 C  p tt 27 C  p sf -40 C
==================================================================  =========  ==========  =========  ==========
vth0 binned (pfet in magnitude)                                     0.4272     0.4464      1.0467     1.0467
k1 (sqrt(1 + lpe0 / L_eff) - 1) sqrt(phi)                           0.2850     0.2639      0          0
k1 (sqrt(phi - V_BS) - sqrt(phi)) sqrt(1 + lpeb / L_eff) - k2 V_BS  0.0968     0.1045      0          0
-dvt0 theta (V_bi - phi)                                            0          0           -0.2440    -0.2440
(k3 + k3b V_BS) toxe phi / W_eff                                    0.0014     0.0015      -0.0130    -0.0130
-(eta0 + etab V_BS) theta V_DS                                      -0.0004    -0.0004     -0.0060    -0.0060
delvto of the corner                                                0          0.0239      0          0.0866
(kt1 + kt2 V_BS) (T / tnom - 1)                                     0.0022     -0.0734     0.0069     0.1601
V_T                                                                 0.8123     0.7663      0.7907     1.0306
==================================================================  =========  ==========  =========  ==========

The second narrow-width term, -dvt0w theta(dvt1w W_eff L_eff / l_t)
(V_bi - phi), stays below 1e-10 V in both devices, because its argument is
still 24 to 27 at these widths.

Mobility
~~~~~~~~

With mobmod = 0 the model takes the vertical field as (V_GS - V_T + 2 V_T) /
toxe and does not use eu.

.. math::

   \mu_{eff} = \frac{u_0 \, (T / t_{nom})^{ute}}{1 + (u_a + u_c V_{BS}) E + u_b E^2},
   \qquad E = \frac{V_{GS} + V_T}{t_{oxe}}

The bins' ua, ub and uc move by ua1, ub1 and uc1 times (T / tnom - 1). In the
nfet's bin, the four parts of ute nearly cancel at the tt length and width
(ute = -0.49), and its mobility falls with temperature through ute, ua1 and
uc1 together. At ss the longer and narrower channel leaves ute = -0.98.

============================  ===============  ===============  ===============  ===============
Term                          n tt 27 C        n ss 125 C       p tt 27 C        p sf -40 C
============================  ===============  ===============  ===============  ===============
u0 binned (cm2/Vs)            186.8            228.2            30.81            30.81
(T / tnom)^ute                1.0049           0.7647           1.0030           1.0819
ua, ua1 (1e-9 m/V)            -1.9304, 1.1272  -1.4931, 0.4932  -2.5116, 0.1346  -2.5116, 0.1346
ub, ub1 (1e-18 m2/V2)         2.3929, -0.1184  2.1027, 0.2616   2.3104, 0.3927   2.3104, 0.3927
uc, uc1 (1e-11 m/V2)          4.842, 14.277    5.883, 13.252    unused           unused
ua + uc V_BS at T (1e-9 m/V)  -1.9697          -1.3988          -2.5129          -2.5426
ub at T (1e-18 m2/V2)         2.3941           2.1846           2.3065           2.2197
E (1e8 V/m)                   4.8512           4.7403           4.7060           5.2732
Denominator                   0.6079           0.8278           0.3282           0.2764
mu_eff (cm2/Vs)               308.8            210.8            94.1             120.6
============================  ===============  ===============  ===============  ===============

Series resistance and result
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both bins have rdsmod = 0, so rdsw acts inside the model's current equation as
rdsw (1 / (1 + prwg (V_GS - V_T)) + prwb (sqrt(phi - V_BS) - sqrt(phi))) per um
of drawn width, because wr = 1 and dwc = 0. The prwb term is zero, because the
nfet's prwb is 0 and the pfet's V_BS is 0. The netlists
(``build/spice/switch_n16.spice`` and ``switch_p34.spice``) set neither nrd nor
nrs, so the subcircuits' defaults nrd = nrs = 0.14 / w apply. With rsh =
89.1 / w + 443.5 Ohm (nfet) or 361 / w + 1489 Ohm (pfet) for w in um, which is
465.8 Ohm at w = 4.0 and 1573.9 Ohm at w = 4.25, each end adds rsh x 0.14 um
per um of width as a resistor outside the model. Neither part depends on
temperature (prt = 0) or on the corner.

The channel uses lint = 11.93 nm (nfet, tt), 6.43 nm (nfet, ss) and -13.99 nm
(pfet), and wint = 21.86 nm (nfet, tt), 44.36 nm (nfet, ss) and 7.30 nm
(pfet). C_ox = eps_ox / toxe is 8.325 fF/um2 (nfet) and 8.163 fF/um2 (pfet).
The model places the inversion charge at a depth T_cen below the oxide (ados
and bdos are left at 1), so that

.. math::

   C_{inv} = \frac{\varepsilon_{ox}}{t_{oxe} + T_{cen}/3}, \qquad
   T_{cen} = \frac{1.9\ \mathrm{nm}}
   {1 + \left(\dfrac{V_{GS} - V_T + 4 k_1 \sqrt{\phi}}{2 \times 10^8\ \mathrm{V/m} \cdot t_{oxe}}\right)^{0.7}}

The bins give no vfb, so 4 k1 sqrt(phi) stands for the model's
4 (vth0 - vfb - phi), which is 3.27 V (nfet, tt), 3.26 V (nfet, ss) and 4.70 V
(pfet). v_sat is binned and moved by -at (T / tnom - 1), with at = 59520 m/s
(nfet, tt), 58320 m/s (nfet, ss) and 38000 m/s (pfet).

=======================================  =========  ==========  =========  ==========
Figure                                   n tt 27 C  n ss 125 C  p tt 27 C  p sf -40 C
=======================================  =========  ==========  =========  ==========
rdsw / (1 + prwg (V_GS - V_T)) (Ohm um)  65.4       65.4        518.7      535.4
2 rsh x 0.14 um (Ohm um)                 130.4      130.4       440.7      440.7
R_sd W (Ohm um)                          195.8      195.8       959.4      976.1
L_eff = L - 2 lint (um)                  0.1261     0.1371      0.1780     0.1780
W / W_eff, W_eff = W - 2 wint            1.0111     1.0227      1.0034     1.0034
V_GS - V_T - V_DS/2 (V)                  0.3627     0.4087      0.3843     0.1444
T_cen (nm)                               0.497      0.494       0.420      0.431
C_inv (fF/um2)                           8.005      8.007       7.902      7.895
v_sat at T (1e4 m/s)                     16.52      13.69       6.335      7.175
E_sat L_eff (V)                          1.349      1.781       2.396      2.118
Channel term (Ohm um)                    1475       2090        6378       13296
R_on W, hand (Ohm um)                    1671       2286        7337       14272
R_on W, simulated (Ohm um)               1731.9     2374.6      7556       14800
Hand against simulated                   -3.5 %     -3.7 %      -2.9 %     -3.6 %
=======================================  =========  ==========  =========  ==========

The simulated figures are those of the schematic runs of bench ``switch`` made
by ``signoff sim signoff/skitile.toml switch --schematic`` at all 15 corners on
2026-12-21 (Schematic figures below). Every hand figure lies 2.9 % to 3.7 %
below its simulation, for both switches at tt, 27 C and at the worst corner,
and the worst corners agree (ss, 125 C for the nfet and sf, -40 C for the
pfet). A factor of 2 or a missing width in the bench would show as a
difference of 50 % or more. Without C_inv and velocity saturation (C_ox in
place of C_inv, 1 in place of the velocity factor) the hand figures would lie
7 % to 10 % low.

Change from the 7 um bins
~~~~~~~~~~~~~~~~~~~~~~~~~

Fingers of 7 um and wider fall in ``nshort_model.8`` and ``pshort_model.8``,
whose parameters carry length terms only. The table sets the same hand
calculation for those bins (at W = 8.0 um and 8.5 um) beside the one above, at
tt, 27 C.

================================  ==============  ===============  ==============  ===============
Figure at tt, 27 C                nshort_model.8  nshort_model.24  pshort_model.8  pshort_model.24
================================  ==============  ===============  ==============  ===============
Finger W (um)                     8.0             4.0              8.5             4.25
vth0 binned (V)                   0.4390          0.4272           1.0527          1.0467
(k3 + k3b V_BS) toxe phi / W_eff  0.0007          0.0014           -0.0065         -0.0130
V_T (V)                           0.8184          0.8123           0.8024          0.7907
Size factor of delvto             1.477           1.590            2.240           2.341
Denominator of mu_eff             0.5179          0.6079           0.3243          0.3282
mu_eff (cm2/Vs)                   331.5           308.8            98.8            94.1
v_sat (1e4 m/s)                   16.53           16.52            5.851           6.335
W / W_eff                         1.0055          1.0111           1.0017          1.0034
R_sd W (Ohm um)                   192.7           195.8            948.3           959.4
Channel term (Ohm um)             1393            1475             6278            6378
R_on W, hand (Ohm um)             1586            1671             7226            7337
================================  ==============  ===============  ==============  ===============

These terms differ notably:

- The narrow-width threshold term doubles with the half-width finger. It is
  small in the nfet (k3 = 2), but the pfet's k3 of -15.845 lowers its
  threshold by 13.0 mV instead of 6.5 mV.
- The binned vth0 is 11.8 mV (nfet) and 6.0 mV (pfet) lower. With the other
  terms, V_T at tt falls by 6.1 mV (nfet) and 11.7 mV (pfet).
- The nfet's mobility is 7 % lower at tt, because its ua and ub leave a
  denominator of 0.608 against 0.518, although u0 rises from 171.7 to
  186.8 cm2/Vs. The pfet's u0 falls from 31.94 to 30.81 cm2/Vs, and its
  mobility by 5 %.
- The nfet's at rises from about 33000 to about 59000 m/s, so its v_sat at
  125 C is 13.69e4 m/s against 14.73e4 m/s.
- The size factors of delvto grow at the narrower finger, so the corner
  shifts are 23.9 mV (nfet, ss) and 86.6 mV (pfet, sf) against 22.2 mV and
  82.9 mV.
- Width lost to wint doubles in proportion. This matters most at ss, where
  activecd makes wint 44.4 nm per edge and W / W_eff reaches 1.023.

Taken together, the nfet's hand figure rises by 5.4 % at tt, 27 C and 2.6 % at
ss, 125 C. The pfet's rises by 1.5 % at tt, 27 C and falls by 0.1 % at sf,
-40 C, where the lower threshold offsets the lower mobility.

Terms left out
~~~~~~~~~~~~~~

The hand calculation leaves out these terms of the model:

- The smoothing of V_DS toward V_dsat (delta = 0.01 in both bins). The model
  uses a V_DS a few percent smaller than the channel's drop, so its
  resistance is the higher. This is most of the remaining difference. For the
  pfet at sf, -40 C, where V_dsat is only about 0.17 V, the smoothing alone
  raises the channel term by about 8 %.
- The subthreshold smoothing of V_GS - V_T, and the bulk-charge factor that
  the model puts in place of the 1 before V_DS/2. Together they make the
  pfet model's overdrive at sf, -40 C about 4 mV larger than the 0.144 V used
  here, which lowers that figure by about 3 % and offsets about a third of
  the smoothing. At that corner each millivolt of threshold moves the hand
  figure by 0.65 %.
- The stress terms, which are off because the netlist gives no sa or sb, the
  pfet's dwg and dwb width terms (about 0.1 %), and the drop of at most 2 mV
  across the source's diffusion resistance, which lowers V_GS.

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

Wiring capacitance
------------------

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
and 4.299 fF x 1.8 V / 34 um = 0.228 fC/um, which the extracted runs below
show exactly: 2.577 - 2.297 and 2.137 - 1.909 fC/um at tt, 27 C.
On-resistance does not change, because the cells are extracted without wire
resistance (see "Wiring resistance").

Limits
------

You can size the converter against these limits, which the extracted cells must meet at every corner. Each limit was set for the first release as the hand-calculated worst corner, with the gate wiring for the gate charge, plus about 10 % for the resistances and 5 % for the gate charges, rounded up. The gate charge's hand figure already lies 10 % to 13 % above the schematic runs, so its own margin is smaller. The limits stand as they were set. The hand values below are this layout's: the narrower fingers fall in other bins of the models, and the gate wiring is smaller.

=============  =================  ==========  ===========  ================================
Figure         Hand worst corner  Hand value  Limit (max)  Extracted worst
=============  =================  ==========  ===========  ================================
ron_n_ohm_um   ss, 125 C          2286        2500         2375 (ss, 125 C)
ron_p_ohm_um   sf, -40 C          14272       16500        14800 (sf, -40 C)
qg_n_fc_um     ff                 2.93        3.2          2.650 (ff, 125 C)
qg_p_fc_um     ff                 2.54        2.7          2.343 (ff, 125 C)
=============  =================  ==========  ===========  ================================

The gate charges' hand values are the channel and overlap terms at ff (2.65
and 2.31 fC/um, "Hand calculation of the gate charge") plus this layout's gate
wiring (0.280 and 0.228 fC/um). Note that ron_n_ohm_um at ss, 125 C now keeps
5 % from its limit, against 8.8 % in the first release.

Extracted figures
-----------------

These come from the whole ``signoff run signoff/skitile.toml`` of 2026-12-21, which simulated bench ``switch`` on Magic's extracted netlists with parasitics "c" at VDD = 1.8 V (verdict SIGNOFF OPEN, every switch row met).

===========  ============  ============  ==========  ==========
Corner       ron_n_ohm_um  ron_p_ohm_um  qg_n_fc_um  qg_p_fc_um
===========  ============  ============  ==========  ==========
tt, 27 C     1732          7556          2.577       2.137
tt, -40 C    1525          9841          2.557       2.040
tt, 125 C    1996          6309          2.605       2.276
ss, 27 C     2056          8977          2.531       2.080
ss, -40 C    1819          12304         2.509       1.990
ss, 125 C    2375          7230          2.561       2.213
ff, 27 C     1446          6392          2.624       2.196
ff, -40 C    1129          7918          2.606       2.092
ff, 125 C    1751          5546          2.650       2.343
sf, 27 C     1559          9353          2.605       2.078
sf, -40 C    1358          14800         2.585       1.982
sf, 125 C    1816          7095          2.632       2.218
fs, 27 C     1953          6444          2.549       2.197
fs, -40 C    1746          7533          2.529       2.098
fs, 125 C    2219          5741          2.578       2.334
===========  ============  ============  ==========  ==========

Schematic figures
-----------------

These are schematic runs, made on 2026-12-21 at VDD = 1.8 V with
``signoff sim signoff/skitile.toml switch --schematic``, with switch_n16 of
4 fingers of 4 um and switch_p34 of 8 fingers of 4.25 um.

===========  ============  ============  ==========  ==========
Corner       ron_n_ohm_um  ron_p_ohm_um  qg_n_fc_um  qg_p_fc_um
===========  ============  ============  ==========  ==========
tt, 27 C     1732          7556          2.297       1.909
tt, -40 C    1525          9841          2.277       1.812
tt, 125 C    1996          6309          2.325       2.049
ss, 27 C     2056          8977          2.251       1.853
ss, -40 C    1819          12304         2.230       1.762
ss, 125 C    2375          7230          2.282       1.986
ff, 27 C     1446          6392          2.344       1.969
ff, -40 C    1129          7918          2.326       1.865
ff, 125 C    1751          5546          2.370       2.115
sf, 27 C     1559          9353          2.325       1.850
sf, -40 C    1358          14800         2.305       1.755
sf, 125 C    1816          7095          2.353       1.991
fs, 27 C     1953          6444          2.269       1.969
fs, -40 C    1746          7533          2.249       1.871
fs, 125 C    2219          5741          2.298       2.106
===========  ============  ============  ==========  ==========

The resistances equal the extracted ones, since the extraction adds no
resistance. The pfet is worst when cold, because its threshold rises by
2.3 mV/K as it cools and its small overdrive shrinks much faster than its
mobility grows. The nfet has more overdrive, so its mobility decides and it
is worst when hot.

Comparison with the survey
--------------------------

The architecture's survey figures (section 1.2) were made at tt, 27 C with the
same biases. The gate charges there are given per volt, so they are multiplied
by 1.8 V here.

=============  ======  ========  ==========
Figure         Survey  This run  Difference
=============  ======  ========  ==========
ron_n_ohm_um   1643    1732      +5.4 %
ron_p_ohm_um   7452    7556      +1.4 %
qg_n_fc_um     2.286   2.297     +0.5 %
qg_p_fc_um     1.890   1.909     +1.0 %
=============  ======  ========  ==========

The survey gives no finger width. The first release's fingers of 8 um read
1646 Ohm um, within 0.2 % of it; the fingers of 4 um fall in the bin for W
from 3 um to 5 um, whose narrow-width terms raise the nfet's figure
("Hand calculation of the resistances"). ``tests/test_switch_bench.py`` holds
the tt, 27 C run to the survey within 5 %, and lists ron_n_ohm_um as a miss
that does not fail CI. The hand calculation checks its scale instead, within
3.5 %. The survey's 14.8 kOhm um for S2 at sf, -40 C agrees with the
14800 Ohm um above.
