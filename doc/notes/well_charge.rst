.. ---------------------------------------------------------------------------
.. well_charge.rst  well clamp beside the well servo
.. ---------------------------------------------------------------------------

===========================
Well clamp beside the servo
===========================

1 Design
========

While QRST is asserted the well servo moves G until the bitline RBL, which
is the input units' n-well, sits V_F below VDD. G carries about 42 pF, 34 pF
of it to the well, so every move of G drags the well with it. Without a
clamp that charge can leave the well only as bitline current less the input
units' current, which at 4 uA takes longer than SETTLE (design review of
the built column, R31).

beryl_well_clamp supplies that charge instead. It compares RBL with the
V_F reference VFREF in a differential pair whose two diode loads each sit
beside an offset source of 0.69 of the tail current, so neither diode
conducts while RBL lies within a dead band of about 27 mV either side of
VFREF. Beyond the band the diode on the side that conducts drives two
outputs: a clamp output ten times its current into RBL, pushing when RBL is
low and pulling when it is high, and a G drive five times its current into
SRV, which moves G the way that returns the clamp's current to zero. The
existing servo keeps its own input pair and holds V_F exactly inside the
band, where the clamp is idle. Both leave SRV floating once QRST is
released, so SRV moves with G and the QRST switches see no voltage.

The devices are listed below. The tail and the offset reference are
mirrored from the replica's NBIAS diode (W = 2 um, L = 2 um, 2 uA).

=========== ============== ======= ========= ===== =========================================
Device      Kind           W (um)  L (um)    nf    Role
=========== ============== ======= ========= ===== =========================================
MCT         nfet_01v8      6       2         1     tail of 6 uA
MCE         nfet_01v8      4       0.15      1     tail switch, on while QRST is asserted
MC1, MC2    nfet_01v8      8       2         1     pair, VFREF and RBL
MD1, MD2    pfet_01v8_lvt  2       1         1     diodes, small so they leak little when off
MO1, MO2    pfet_01v8_lvt  33      1         2     offset sources, 0.69 of the tail
MOD         pfet_01v8_lvt  32      1         4     offset reference diode
MOB, MOE    nfet_01v8      4       2, 0.15   1     offset reference, 4 uA, and its switch
MCP         pfet_01v8_lvt  20      1         2     push into RBL, ten times MD1
MCQ         pfet_01v8_lvt  2       1         1     copy of MD2 for the pull mirror
ME2         nfet_01v8      1       1         1     pull mirror diode
MCN         nfet_01v8      10      1         2     pull from RBL, ten times MD2
MGU         pfet_01v8_lvt  10      1         1     G up, five times MD2
MGC         pfet_01v8_lvt  2       1         1     copy of MD1 for the G down mirror
ME1         nfet_01v8      1       1         1     G down mirror diode
MGD         nfet_01v8      5       1         1     G down, five times MD1
SCP, SGU    pfet_01v8      40, 8   0.15      4, 1  cut push and G up once QRST is released
SGD         nfet_01v8      4       0.15      1     cut G down once QRST is released
=========== ============== ======= ========= ===== =========================================

Beside the core's QRST switch, beryl_mirror adds a low-threshold pfet of
W = 40 um, L = 0.35 um and widens the nfet to W = 40 um, L = 0.15 um, because
at ss_cold G sits near 0.6 V where the core's switch measured about
100 kOhm (failure note: QRST switch resistance at mid-rail). The servo's
output stage gets standard-threshold switches in series with its two
devices, cut while QRST is released. The range kick on G shrinks from
36 um to 28 um a side (section 4).

2 Charge of the largest steps
=============================

The table below gives the move of G that each of the largest steps asks
for, the charge that the well must lose or gain with RBL held, and the
current that RBL must take at the first instant.

======================== ======== ====== =====================
Step                     G move   Charge At the step
======================== ======== ====== =====================
0 to 16 cells, 16 uA     -76 mV   2.6 pC 16 uA more on the bitline
16 to 0 cells, 16 uA     +76 mV   2.6 pC 16 uA less
0 to 16 cells, 64 uA     -76 mV   2.6 pC 64 uA more
16 to 0 cells, 64 uA     +76 mV   2.6 pC 64 uA less
16 at 64 to 0 at 16 uA   +150 mV  5.1 pC 76 uA less
0 at 16 to 16 at 64 uA   -150 mV  5.1 pC 76 uA more
======================== ======== ====== =====================

The first instant is taken by the bulk drive of the input units, as before:
RBL moves until their current follows the bitline, and the clamp then
carries the charge while G moves. Its outputs reach 10 x 1.9 uA, about
19 uA, in either direction, with the whole tail on one side. With that
current the well's 2.6 to 5.1 pC moves in 0.14 to 0.27 us, inside SETTLE.

3 G loop
========

Outside the dead band the clamp current is I_cl = I_bl - I_u(G) - C_gw
dG/dt with RBL held, and G receives -A I_cl with A = 5 / 10 = 0.5. Then

C_G (1 - k A) dG/dt = -A (I_bl - I_u(G)),

with k = C_gw / C_G = 0.81, a single pole at tau = C_G (1 - k A) / (A g_m),
where g_m is the G transconductance of the input units. The right-half-plane
zero g_m / (2 pi C_gw) stays in the return ratio A (g_m - s C_gw) / (s C_G),
whose magnitude falls to k A at high frequency, so its phase margin is
90 deg - asin(k A), 66 deg at A = 0.5. The table gives the loop at 4 uA,
the slowest case.

======== ========= ============ ========= ===========
Corner   g_m (uS)  Zero (MHz)   tau (us)  PM (deg)
======== ========= ============ ========= ===========
ss_cold  127       0.59         0.39      66
fs_hot   101       0.47         0.49      66
======== ========= ============ ========= ===========

Inside the band only the servo acts, with its own loop (71 deg at 93 kHz
at tt, zero cells, from the stability bench), and it finishes the last
part of the move: at most the band's 27 mV of RBL, which is about 9 mV of
G. The residue of that part is what V_F carries after the release. The
clamp's loop is measured while it conducts, with a 30 mV offset at the
servo's input, and there the servo shares the work, so the clamp's own loop
gain stays under 0 dB (5.3 dB under at tt).

4 Settling in SETTLE
====================

A move of 76 mV settles to within 15 mV of G in SETTLE of 8 clocks with
tau of 0.49 us, and the servo then owns the rest. The range kick of 28 um
a side steps G by about 45 mV at a range change, which splits the error
between the change that moves G by 150 mV (16 cells at 64 uA to 0 at
16 uA) and the one that hardly moves it (0 cells at 64 uA to 16 at 16 uA).
The kick of 36 um left the second 75 mV wrong, and no kick left the first
150 mV to move (attempt record on the well clamp).

5 Noise on G
============

At the release the clamp is inside its dead band, so its outputs are off and
add no noise to G. The servo's noise and the kT/C of G's 42 pF (10 uV)
are as before, and both move input and output units together.

6 IDLE, START and start-up
==========================

QRST is asserted in IDLE, so the clamp is on there. It draws its tail and
its offset reference, about 10.5 uA, with its outputs off,
and it holds nothing the servo does not already hold. At START it acts at
once. After the release its tail, offsets and outputs are cut and draw
nothing.

The tail and the offset reference are mirrored from NBIAS, which the
replica makes only once its loop is up, so the clamp cannot act before the
bias. The clamp pulls RBL only towards VFREF, which the replica's divider
holds just below VDD, so by itself it never takes RBL below VDD - 0.3 V.

7 Power
=======

In a conversion QRST is asserted for SETTLE and LATCH, 9 of 138 clocks, so
the clamp adds about 0.7 uA on average, under 1 uW at 1.2 V. The servo's two
output switches draw nothing.
