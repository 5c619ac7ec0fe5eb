.. ---------------------------------------------------------------------------
.. well_charge.rst  the well's charge in SETTLE
.. ---------------------------------------------------------------------------

===========================
The well's charge in SETTLE
===========================

1 Design
========

While QRST is asserted the well servo moves G until the bitline RBL, which
is the input units' n-well, sits V_F below VDD. G carries about 42 pF, 34 pF
of it to the well, so every move of G drags the well with it. Without help
that charge can leave the well only as bitline current less the input
units' current, which at 4 uA takes longer than SETTLE (design review of
the built column, R31).

This note gives the hand analysis of a well clamp that supplies that
charge, the clamp that was built and simulated from it, and why it was not
kept. The column keeps the existing servo with three changes that the
clamp's study found useful on their own:

- both devices of the servo's output stage are cut by standard-threshold
  switches while QRST is released, so SRV floats and moves with G and the
  QRST switches carry no current during the conversion (design review R33);
- a low-threshold pfet of W = 40 um, L = 0.35 um beside the core's QRST
  switch, and the nfet widened to W = 40 um, L = 0.15 um, because at
  ss_cold G sits near 0.6 V, where the core's switch measured about
  100 kOhm (failure note: QRST switch resistance at mid-rail);
- the range kick on G cut from 36 um to 16 um a side, about 15 mV, which
  kept the memory of every largest step under 0.12 LSB at ss_cold and tt in
  the 16 uA range (section 4).

The clamp that was studied compares RBL with the V_F reference VFREF in a
differential pair whose two diode loads each sit beside an offset source of
0.69 of the tail current, so neither diode conducts while RBL lies within a
dead band of about 27 mV either side of VFREF. Beyond the band the diode on
the side that conducts drives a clamp output ten times its current into RBL
and a G drive five times its current into SRV. The existing servo holds V_F
inside the band, where the clamp is idle. Its devices are listed below. The
tail and the offset reference were mirrored from the replica's NBIAS diode
(W = 2 um, L = 2 um, 2 uA).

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

The first instant is taken by the bulk drive of the input units:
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

4 Settling in SETTLE and the range kick
=======================================

With the clamp, a move of 76 mV settles to within 15 mV of G in SETTLE of
8 clocks with tau of 0.49 us, and the servo then owns the rest. A range
kick of 28 um a side, about 45 mV, split the error between the range change
that moves G by 150 mV (16 cells at 64 uA to 0 at 16 uA) and the one that
hardly moves it (0 cells at 64 uA to 16 at 16 uA).

Without the clamp the servo alone moves G, and the kick decides how much
charge the two range changes leave. The table gives history_error and the
lowest V_F after the four largest steps, 16 uA range, one nominal sample,
with the servo's output cut and the wide QRST switch (scratch copy of the
column with each kick).

====== ================= ================= ================= =================
Kick   ss_cold history   ss_cold V_F       tt history        tt V_F
====== ================= ================= ================= =================
36 um  0.352 LSB         0.142 V           0.248 LSB         0.138 V
28 um  0.218 LSB         0.127 V           0.138 LSB         0.118 V
22 um  0.145 LSB         0.114 V           0.119 LSB         0.105 V
16 um  0.116 LSB         0.105 V           0.117 LSB         0.097 V
4 um   0.111 LSB         0.095 V           0.116 LSB         0.087 V
====== ================= ================= ================= =================

16 um was kept: the memory is as low as without a kick, and V_F keeps
10 mV more than without one.

5 Noise on G
============

At the release the clamp would have been inside its dead band, its outputs
off, adding no noise to G. The servo's output switches open with QRST and
add only their charge, common to input and output units.

6 IDLE, START and start-up
==========================

QRST is asserted in IDLE, so the clamp would be on there. It draws its tail and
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
the clamp would add about 0.7 uA on average, under 1 uW at 1.2 V. The
servo's two output switches draw nothing.

8 Why the clamp was not kept
============================

With the clamp beside the servo, history_error fell to 0.02 to 0.10 LSB over
the corners in the 16 uA range (attempt record on the well's charge in
SETTLE, section 4). At fs_hot with zero cells in the 16 uA range, however,
the servo cannot bring G within 12 mV of VDD (design review R33): its
pull-up works in triode there, and V_F rests about 37 mV below its target,
outside the clamp's band. The clamp then conducts at rest, holds RBL, and
takes the servo's loop gain, so the stability bench finds no 0 dB crossing
in the well loop at fs_hot (failure note: Well clamp conducting at rest).
The stability row is met without the clamp, so the clamp waits on a servo
that reaches VDD, and the rows of the well's charge stay open.
