.. ---------------------------------------------------------------------------
.. cascode_bias.rst  hand sizing of the output cascode bias buffer
.. ---------------------------------------------------------------------------

============================
Output cascode bias buffer
============================

1 Design
========

The gates of the output cascodes (MCA, MCB in the drawn core) are driven by
a unity-gain buffer, beryl_cascode_bias. Its reference is the level that the
well servo's replica MCR makes at an eighth of a unit's current (CBREF), so
the output units' drains still sit at RBL, while the buffer and not MCR
supplies the charge that the cascode gates take when the bitline current
steps. Before this change MCR drove about 16 pF of gate with 0.13 uA at zero
cells, and the drains sat 99 to 140 mV above RBL for more than a
microsecond after a step to zero cells (design review of the built column,
R32).

The buffer is a class-AB stage. Each input device takes its source from a
flipped voltage follower on the other input: M2 (gate FB) sits on S1, which
follows CBREF, and M1 (gate CBREF) on S2, which follows FB. The whole input
difference then lands on both devices with opposite signs, so the output
current grows without limit while the pair rests at the followers' current.
M3 and M4 mirror M1's current onto CB, and M2 sources its own. FB is a pin of
its own, tied to CB at the core in beryl_mirror, so that the stability bench
can cut the loop at the amplifier's gate. The follower currents come
straight from NBIAS (2 uA in the replica's W = 2, L = 2 diode). CC loads CB
with a fixed capacitance (section 4). The devices are listed below.

========== ============= ====== ====== == ===================================
Device     Kind          W (um) L (um) nf Role
========== ============= ====== ====== == ===================================
MI1, MI2   nfet_01v8     1      2      1  follower current, 1 uA
MS1, MS2   pfet_01v8_lvt 4      2      1  follower shunts, on S1 and S2
MF1, MF2   pfet_01v8_lvt 20     2      2  followers on CBREF and FB
M1, M2     pfet_01v8_lvt 20     2      2  input devices, sources on S2, S1
M3, M4     nfet_01v8     4      4      1  mirror, M4 sinks from CB
CC         cap_mim_m3_1  44     44     1  4 pF from CB to VDD
========== ============= ====== ====== == ===================================

The followers and input devices each sit in a well tied to their source
node (S1 holds MF1 and M2, S2 holds MF2 and M1).

2 Load
======

The load was measured in a scratch deck of the front end (the array, the
replica and the mirror with the extracted core, commit 9ba5af4) with CB
driven from the servo through a series AC source, at every corner, with
QRST asserted and the loops closed. The effective capacitance into CB is
given below.

=========== ======= =============== ===============
Range       Cells   100 kHz         10 MHz
=========== ======= =============== ===============
16 uA       0, 16   0.29 to 0.96 pF 1.03 to 1.74 pF
64 uA       0, 16   6.3 to 8.7 pF   3.9 to 6.9 pF
=========== ======= =============== ===============

In the 16 uA range both cascodes carry current, so their sources follow the
gate and most of the 16 pF is bootstrapped. That bootstrap fades above a
tenth of the pole at the cascodes' sources, so the load grows with
frequency. In the 64 uA range the three B units stop and NB is held near
VDD by those units in triode, so the gate of MCB (12 pF of oxide) loads CB
almost in full. A range change moves NB by about V_F within 0.1 us, which
kicks CB by up to 0.3 V through that gate.

CB moves by 80 to 124 mV between zero and 16 cells in the 16 uA range and by
94 to 115 mV in the 64 uA range (same deck). Over the corners and ranges it
lies between 0.21 V (sf_cold, 64 uA range, 16 cells) and 0.95 V (ff_hot,
16 uA range, zero cells).

3 Speed
=======

At rest each input device carries the follower current, 1 uA, in weak
inversion, and both see the whole input difference, so the stage has
g_m = 2 I / (n U_T), about 59 uS at tt (n = 1.3). With CC the load is
about 5 pF in the 16 uA range and 12 pF in the 64 uA range, so the hand
estimate of the unity-gain frequency is 1.9 and 0.8 MHz. The stability
bench reads about half of that, 0.38 to 1.12 MHz and 0.31 to 0.44 MHz
(section 9), and this note does not account for the difference. The time
constant is therefore about 0.2 us in the 16 uA range and 0.4 to 0.5 us in
the 64 uA range.

That misses the plan's 0.2 us of settling in the 64 uA range, and in the
16 uA range only meets it as a time constant. Settling 100 mV to 10 mV in
0.2 us needs a time constant of 87 ns. Against 12 pF that is about 140 uS
of g_m, or 2.4 uA a side and 10 uA in all, which the power row cannot carry
(section 8). The large steps of CB are slewed and not settled, and the
class-AB stage returns far more than its rest current when CB is 0.3 V off
(after a range kick in the scratch run of the failure note on the cascode
bias slew, CB came back from 0.09 to 0.42 V within 0.3 us). What the time
constant limits is the last 20 to 30 mV after the release of QRST, when RBL
and with it CBREF still move.

The reference has its own time constant, C_REF / g_m(MCR). CBREF carries
MCR (60 um2 of gate), MCS and the gates of MF1 and M1, whose sources follow
it, about 0.6 pF, and MCR's g_m is 3.7 uS at zero cells in the 16 uA range
(0.13 uA), so the reference takes about 0.16 us there and 40 ns at 16 cells.

4 Loop
======

With the bare cascode gates on CB the loop had 36 degrees at tt, 16 uA
range, 16 cells, and at zero cells its gain showed a right-half-plane pole
(failure note on the cascode bias loop margin). A source follower with a
capacitive source load shows a capacitance that grows with frequency and a
negative conductance at its gate, so the load is not passive. CC (4 pF to
VDD) makes the load a fixed capacitance with a smaller varying part. CC goes
to VDD because RBL, and with it CBREF, follows VDD.

The other poles are the mirror node DN (M3 at 1 uA, about 15 uS, on about
0.2 pF of gate, near 12 MHz) and the followers' own loops. Each follower
loop closes through MS's gate on X, whose gate capacitance (L = 2 um) keeps
it slower than the pole at S. The stability bench cuts the loop between CB
and FB and holds it to 60 degrees at zero and 16 cells.

5 Headroom
==========

The buffer copies CBREF, so the cascodes and output units keep the headroom
that they had with MCR on CB, and output_window at 1.1 V with V_INT at
0.70 V is unchanged except for the buffer's offset. Inside the buffer the
limits are listed below. The MS figures are measured, the others are hand
estimates.

==================== ================================ =====================
Quantity             Worst case                       Margin at rest
==================== ================================ =====================
MS, V_SD             ff_hot and fs_hot, zero cells    34 and 19 mV
MF, V_SD             sf_cold, 64 uA range, 16 cells   about 0.15 V
M4, V_DS             sf_cold, 64 uA range, 16 cells   0.21 V
==================== ================================ =====================

The MS figures are from operating points of the front end (scratch deck,
commit 41ae2e8) with QRST asserted. At fs_hot the servo holds V_F at 0.12 V at zero cells
(failure note on the servo reach), which lifts CB to 0.85 V. MS then works
in triode and the follower on that side starves (the buffer draws 2.6 uA
there against 3.3 uA at 16 cells). With V_F at 0.18 V CB falls by 60 mV
and MS regains it.

The same limit sets the input range: the followers need CBREF about 0.35 to
0.45 V below VDD. Whenever V_F collapses while QRST is asserted, RBL and
CBREF rise towards VDD and the buffer leaves its range. In the fullscale
deck that happens after 16 cells in the 64 uA range step to zero cells in
the 16 uA range, where V_F falls to 0.01 to 0.05 V during SETTLE at every
corner (design review R31). The well clamp, which holds RBL at VDD - V_F
while QRST is asserted, keeps CBREF in range.

6 Offset
========

The drains follow CB one for one, and each millivolt of NA against RBL
moves the ratio by 1 mV / (r_o I) with r_o I about 1.8 V a unit, so
0.056 % a millivolt. Balance sets CBREF - FB to half of
(V_T,MF2 - V_T,M1) - (V_T,MF1 - V_T,M2), so the random offset is
sigma(V_T) of one device, 0.93 mV at 40 um2 with A_VT = 5.856 mV um. The
mirror (16 um2 a device, strong inversion) adds about 0.3 mV. The
systematic offset comes from the drains of M1 and M2 (DN against CB) and of
the followers. It reads -3.3 to +2.8 mV over the corners and ranges, from
the low CB of the cold corners to the high CB of the hot ones (operating
points, commit 41ae2e8), a ratio error of up to 0.18 %.

7 IDLE and start-up
===================

The buffer has no enable and runs whenever NBIAS is up, so in IDLE, with
QRST asserted, it holds CB at the replica's level and draws its full
current. At power-up it follows the replica: until NBIAS rises the
followers carry nothing and CB floats, which at worst leaves the cascodes
off or fully on and forward-biases nothing, since NA and NB cannot rise
above RBL through the units. Once NBIAS is up the class-AB stage slews CB
to its level within a microsecond.

8 Supply current
================

Four branches carry the follower current, 4 uA nominal. The operating
points read 3.29 to 3.47 uA at tt (16 and 64 uA ranges) and 2.6 to 3.8 uA
over the other corners run (ss_cold, sf_cold, ff_hot, fs_hot). At the power bench's point (tt, 64 uA range, 16 cells)
that is 3.47 uA, 4.2 uW at 1.2 V. The power bench read 230.5 uW before this
change against 250 uW, and the 19 uW left is shared with the well clamp.

9 Results
=========

Every figure below is from the extracted core with the other blocks as
schematics, at commit 41ae2e8, no mismatch samples, run with
``signoff sim signoff/beryl.toml BENCH --corner CORNER --at range64=R -j 1``.
The margins of the buffer's loop and its crossover are listed below.

======= ===== =================== =================== =========================
Corner  Range Zero cells          16 cells            pm_deg, worst loop
======= ===== =================== =================== =========================
tt      16    67.0 deg, 0.78 MHz  78.0 deg, 1.00 MHz  67.0 deg
tt      64    89.5 deg, 0.41 MHz  89.5 deg, 0.35 MHz  69.9 deg (V_RWL)
ss_cold 16    70.0 deg, 0.69 MHz  88.8 deg, 0.50 MHz  70.0 deg
ss_cold 64    89.5 deg, 0.37 MHz  89.6 deg, 0.31 MHz  74.2 deg (V_RWL)
ff_hot  16    64.0 deg, 0.77 MHz  74.7 deg, 1.12 MHz  64.0 deg
ff_hot  64    89.3 deg, 0.44 MHz  89.4 deg, 0.38 MHz  65.8 deg (V_RWL)
sf_cold 16    68.1 deg, 0.79 MHz  86.9 deg, 0.68 MHz  68.1 deg
sf_cold 64    89.4 deg, 0.44 MHz  89.7 deg, 0.36 MHz  72.8 deg (V_RWL)
fs_hot  16    81.0 deg, 0.38 MHz  78.1 deg, 0.86 MHz  78.1 deg
fs_hot  64    89.0 deg, 0.37 MHz  89.6 deg, 0.32 MHz  71.1 deg (V_RWL)
======= ===== =================== =================== =========================

The output drains after the four largest steps are in the attempt record of
the cascode bias (section 7 there). In the 64 uA range NA stays within
20 mV of RBL from 0.2 us after the release at every corner but fs_hot,
where it reaches 20.3 mV after 16 to 0 cells, and history_error is at most
0.020 LSB. In the 16 uA range the step from 16 cells in the 64 uA range to
zero cells misses at every corner (section 5), by 29 mV at ff_hot and 43 mV
at fs_hot and by 133 to 206 mV at the cold corners and tt. Of the other
steps the worst are 20.1 mV at tt, 26.3 mV at ff_hot, 13.9 mV at sf_cold,
38.7 mV at fs_hot, where V_F sits at 0.06 to 0.08 V after the release, and
36.3 mV on NB at ss_cold, where an ideal source on CB gives 30.6 mV.
