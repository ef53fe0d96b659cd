Common-centroid pair and mirror
===============================

Both cells are one row of two-finger units in a guard ring tied to B. A unit is
one device of the kit's Magic generator with two gates around a drain stripe,
and neighbouring units share their outer source stripe, as the fingers of one
generated device would. A dummy finger closes each end of the row. Its gate and
both of its stripes are on S, so it carries no current.

Three met2 plates run the whole length of the row. The top third of every
stripe can reach the top plate, the middle third the S plate and the bottom
third the bottom plate, and each stripe has its via1 column only under the
plate of its own net. The gate contacts of a unit lie at one end of its
fingers, and a met1 rail over each row of contacts is as long as the row of
units.

Pair
----

The pairs are the input pairs of the front end's amplifier. Their units run
ABBA, repeated. A has its gate contacts at the top and its drains on the top
plate. B is the same generated unit mirrored about the row's axis, so its gate
contacts, rail, drains and plate are A's mirrored. Both devices therefore see
wiring of the same length, on the same layers, and both have their centroid in
the middle of the row.

=========  =========  ===============  ========  =======  =======================  ============
Cell       Device     Fingers, device  Finger W  L        Row                      Area (um2)
=========  =========  ===============  ========  =======  =======================  ============
pair_n32   nfet_01v8  8                4 um      1 um     ABBAABBA                 167.6
pair_p192  pfet_01v8  24               8 um      0.3 um   ABBA six times           343.3
=========  =========  ===============  ========  =======  =======================  ============

=====  ================================================================
Port   Connects
=====  ================================================================
D1     drains of A (top plate)
D2     drains of B (bottom plate)
G1     gates of A (top rail)
G2     gates of B (bottom rail)
S      sources of both, and the dummies' gates and stripes
B      body and the guard ring (the n-well for pfet_01v8)
=====  ================================================================

The sizes suit an amplifier on the front end's rail of 0.47 V to 0.66 V (the
design review table, finding 7). At 100 nA a device of ``pair_n32`` needs
0.42 V from gate to source at tt, 27 C in bench ``pair``, which leaves 54 mV
for the tail with its gates at the rail's low end. Only short pfets come near
the rail. ``make survey-matched`` runs ``benches/studies/matched_survey.sp``,
which diode-connects one finger of 4 um at 100 nA at nine corners. At tt,
27 C that finger needs 0.91 V at L = 1 um, 0.70 V at L = 0.25 um and 0.50 V at
L = 0.15 um. ``pair_p192`` therefore has wide devices of L = 0.3 um, close to
the least length at which every gate gets its own contact (0.26 um). They need
0.59 V at 100 nA.

Mirror
------

The mirrors are 1:4 bias mirrors, sized for the phase source's bias at about
1 uA from VIN. The phase source's ring takes its starving current through such
a mirror. The reference units (R) stand in the middle of the output units (O).
Every gate is contacted at the top and joined by one rail. The reference drains
are on the top plate, which reaches up over the rail in the middle of the row
to make the diode, and the output drains are on the bottom plate.

=========  =========  =====  ===========================  ========  =======  ============
Cell       Device     Ratio  Fingers (reference, output)  Finger W  L        Area (um2)
=========  =========  =====  ===========================  ========  =======  ============
mirror_n4  nfet_01v8  1:4    2, 8 (row OOROO)             2 um      4 um     246.4
mirror_p4  pfet_01v8  1:4    2, 8 (row OOROO)             2 um      2 um     142.7
=========  =========  =====  ===========================  ========  =======  ============

=====  ================================================================
Port   Connects
=====  ================================================================
IN     reference drains and every gate (top plate)
OUT    output drains (bottom plate)
S      sources, and the dummies' gates and stripes
B      body and the guard ring (the n-well for pfet_01v8)
=====  ================================================================

The lengths come from the same survey, which also builds both 1:4 mirrors from
the kit's devices with OUT 0.3 V from S. Over its nine corners the nfet mirror
lost up to 5.5 % at L = 2 um and up to 3.2 % at L = 4 um, and the pfet mirror
lost at most 1.8 % at L = 2 um.

Options
-------

``cells.Pair(name, kind, width, length, units)`` takes an even count of units
for each device. ``cells.Mirror(name, kind, width, length, ratio, units=1)``
puts ``units`` reference units among ``ratio x units`` output units in a row
that reads the same both ways. That needs at least one of the two counts to be
even.

Below L = 0.26 um Magic's generator contacts the gates of neighbouring fingers
on alternate ends, so a unit could not keep its contacts on one side, and such
lengths are refused. Each third of a stripe must hold a via1 column, so the
finger width must be at least 1.85 um. Both limits have tests in
``tests/test_matched.py``.

Figures
-------

``benches/pair.sp`` measures the gate difference V(G1) - V(G2) at which both
drain currents are equal. It steps the difference from -25 mV to 25 mV in
0.25 mV steps and reads the crossing of the two currents, so a sample outside
that span has no value and fails its row. Signoff runs 40 mismatch samples at
tt, 27 C, and the rows ``pair_offset_n`` and ``pair_offset_p`` are 3 sigma
about the mean. A positive offset means that G1 must sit above G2.

=========  ========================================================================
Pair       Bias
=========  ========================================================================
pair_n32   gates and drains at 0.47 V, 200 nA tail to ground, B at 0
pair_p192  gates and drains at 0, 200 nA tail from 0.66 V, B at 0.66 V
=========  ========================================================================

``benches/mirror.sp`` drives 1 uA into IN, holds OUT at the compliance voltage
of 0.3 V from S, and prints the ratio error I(OUT) / (4 I(IN)) - 1 in percent.
It runs at all 15 corners. The rows ``mirror_ratio_n`` and ``mirror_ratio_p``
allow 5 % either way. The phase source's frequency must stay within 20 % over
the corners, and the mirror may use a quarter of that.

These figures come from the whole ``signoff run signoff/skitile.toml`` of
2026-12-21 on Magic's extracted netlists (verdict SIGNOFF OPEN, every pair and
mirror row met).

=========  ===========  ========  ==========  ============  ====  ==========
Pair       Mean         Sigma     Hand sigma  3 sigma       Row   Limit
           (mV)         (mV)      (mV)        about mean
=========  ===========  ========  ==========  ============  ====  ==========
pair_n32   0.135        0.908     0.921       -2.59, 2.86   met   +-3.7 mV
pair_p192  -0.011       1.026     1.091       -3.09, 3.07   met   +-4.4 mV
=========  ===========  ========  ==========  ============  ====  ==========

===========  ==========  ==========  ==========  ==========
Corner       mirror_n4   V(IN)       mirror_p4   VDD - V(IN)
             error (%)   (V)         error (%)   (V)
===========  ==========  ==========  ==========  ==========
tt, 27 C     -2.361      0.628       -1.719      1.093
tt, -40 C    -3.017      0.668       -1.800      1.193
tt, 125 C    -1.849      0.575       -1.641      0.943
ss, 27 C     -2.452      0.646       -1.726      1.106
ss, -40 C    -3.114      0.686       -1.804      1.206
ss, 125 C    -1.937      0.593       -1.653      0.957
ff, 27 C     -2.267      0.610       -1.712      1.080
ff, -40 C    -2.915      0.650       -1.796      1.180
ff, 125 C    -1.757      0.556       -1.630      0.930
sf, 27 C     -2.176      0.598       -1.765      1.136
sf, -40 C    -2.800      0.638       -1.844      1.236
sf, 125 C    -1.687      0.545       -1.694      0.986
fs, 27 C     -2.543      0.657       -1.671      1.050
fs, -40 C    -3.230      0.698       -1.754      1.150
fs, 125 C    -2.007      0.605       -1.587      0.900
===========  ==========  ==========  ==========  ==========

The nfet mirror is worst at fs, -40 C with -3.23 %, where its input needs the
most voltage.

Hand calculation at tt, 27 C
----------------------------

The kit's statistical models give each device a threshold shift with a sigma
of ``sw_mm_vth0 / sqrt(W L)``, with ``sw_mm_vth0`` = 3.356 mV um for nfet_01v8
and 5.856 mV um for pfet_01v8 (``models_global.spice``). The nfet model scales
that shift by (0.064 / L + 0.992) x (0.245 / W + 0.965) x (0.056 / (W L) +
0.999), which is 1.098 for a finger of 4 um by 1 um, and the pfet model scales
it by nothing. The model draws no other mismatch, so the offset of the pair is
the difference of the two devices' mean thresholds. Each device averages its
fingers, and the difference adds the square root of 2.

=========  ====================  =================  ============  ==============  ===========
Pair       One finger            One device         Pair (sigma)  Pair (3 sigma)  Row limit
=========  ====================  =================  ============  ==============  ===========
pair_n32   3.356 x 1.098 / 2     / sqrt(8)          0.921 mV      2.76 mV         +-3.7 mV
           = 1.842 mV            = 0.651 mV
pair_p192  5.856 / sqrt(2.4)     / sqrt(24)         1.091 mV      3.27 mV         +-4.4 mV
           = 3.780 mV            = 0.772 mV
=========  ====================  =================  ============  ==============  ===========

The simulated sigmas (0.908 mV and 1.026 mV) lie 1.4 % and 6.0 % below the
hand figures. Each row limit is 1.33 times the hand figure for 3 sigma. Forty
samples estimate sigma within 11 % and the mean within 0.16 sigma (one
standard error), and the limit leaves two standard errors of each. The two
pairs together come to 4.3 mV at 3 sigma, inside the front end's 5 mV
(row h), when both add at the amplifier's input as they do in weak inversion.

``tests/test_matched_bench.py`` compares each sigma at tt, 27 C with the
table within 20 %, which catches a factor of 2 either way and a missing square
root of 2. It also fixes the offset's sense and unit with A's gate lowered by
2 mV (and by -2 mV) on the schematics without mismatch, where both pairs must
read +2 mV (and -2 mV) within 20 uV.

The models give no closed form for the mirror's ratio error, which is set by
the output conductance between the input's drain voltage and the compliance
voltage. Its second calculation is ``tests/cases/mirror_kit.sp``, the same two
mirrors built from the kit's devices alone. At tt, 27 C it gives -2.361 % and
-1.719 %, the same to four digits as the extracted cells, because the "c"
extraction adds no resistance. ``tests/test_matched_bench.py`` compares the
two within 10 % and checks that the error is negative, because OUT has less
voltage across it than IN.

Running the benches
-------------------

You can run the pair's 40 mismatch samples and the mirror at one corner with::

    signoff sim signoff/skitile.toml pair
    signoff sim signoff/skitile.toml mirror --corner tt_27

``--samples`` sets another count of samples, and leaving out ``--corner`` runs
the mirror at every corner. Each command prints its figures and each row's
result, and leaves ``spec/table.md`` and ``spec/values.csv`` in its output
folder under ``build/signoff/`` (or the folder that ``--out`` names). The
compute budget page gives the run times.

Known limits
------------

The kit's statistical models draw each device's threshold on its own and have
no gradient across the die, so the common-centroid rows gain nothing in these
figures over any other placement. What the rows guard against is a gradient
in the silicon, and ``tests/test_matched.py`` checks the placement itself:
the drain columns of both devices have their centroid in the middle of the
ring.

The rows hold the mismatch at tt, 27 C only, as signoff runs a row with
samples and no corners. The mirrors' ratio is read without mismatch, so a
single mirror's error also spreads by the threshold mismatch of its
reference and output devices, which the pair's table gives per finger.
The "c" extraction leaves out the plates' and stripes' resistance, which
would add an error of I x R over the gate voltage's slope at these currents
of about 1 uA.

``pair_p192`` fits only the rail's 0.66 V end. At ss, -40 C the survey's pfet
finger needs 0.75 V even at L = 0.15 um, so the front end's own design review
must keep pfets out of its signal path at the cold corners, or bias their
wells. The mirrors' input needs 0.55 V to 0.70 V (nfet) and 0.90 V to 1.24 V
(pfet) over the corners, so they do not suit the front end's rail.

Six sizes beyond the signed-off cells passed drc, lvs and the ring check in
one ``signoff run --only drc,lvs`` outside CI on 2026-12-21: nfet pairs of
1.85 um by 0.26 um (2 units) and 10 um by 0.26 um (4 units), a pfet pair of
2 um by 0.5 um (6 units), nfet mirrors of 1:3 with 2 reference units (row
OOROOROO) and 1:1 with 2 units (ROOR), and a pfet mirror of 1:2 with 1.85 um
fingers (ORO).
