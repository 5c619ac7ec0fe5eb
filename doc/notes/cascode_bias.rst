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

The buffer is a five-transistor amplifier with a low-threshold pfet pair,
whose non-inverting gate is CBREF and whose inverting gate is FB. FB is a
pin of its own, tied to CB at the core in beryl_mirror, so that the
stability bench can cut the loop at the amplifier's gate. The tail comes
from NBIAS (2 uA in the replica's W = 2, L = 2 diode) through a pfet
mirror. The devices are listed below.

======== ============= ====== ====== == =================================
Device   Kind          W (um) L (um) nf Role
======== ============= ====== ====== == =================================
MB       nfet_01v8     1      4      1  0.5 uA from NBIAS
MBP      pfet_01v8_lvt 4      1      1  tail mirror diode
MT       pfet_01v8_lvt 28     1      7  tail, 3.5 uA, seven times MBP
M1, M2   pfet_01v8_lvt 20     2      2  input pair, body on TAIL
M3, M4   nfet_01v8     4      4      1  mirror load, M4 drives CB
======== ============= ====== ====== == =================================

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
gate and most of the 16 pF is bootstrapped. In the 64 uA range the three B
units stop and NB is held near VDD by those units in triode, so the gate of
MCB (12 pF of oxide) loads CB almost in full. The buffer is sized for
9 pF.

CB moves by 80 to 124 mV between zero and 16 cells in the 16 uA range and
by 94 to 115 mV in the 64 uA range (same deck). Over the corners and ranges
CB lies between 0.21 V (sf_cold, 64 uA range, 16 cells) and 0.95 V
(ff_hot, 16 uA range, zero cells).

3 Speed
=======

M2 carries 1.75 uA in weak inversion, so g_m is about 1.75 uA / (n U_T) =
52 uS at tt (n = 1.3), 44 uS at 70 C. The loop has one dominant pole at CB.
The time constants are listed below.

=========== ============== ============ =============
Range       Load           Bandwidth    Time constant
=========== ============== ============ =============
16 uA       1.8 pF         4.6 MHz      35 ns
64 uA       9 pF, 70 C     0.78 MHz     0.20 us
=========== ============== ============ =============

The tail slews CB at 3.5 uA / 9 pF = 0.39 V/us in the 64 uA range, so a
100 mV step is slew-limited for about 0.1 us and then settles linearly.

In the 16 uA range the buffer settles within 0.2 us with margin. In the
64 uA range it does not. Settling 100 mV to 10 mV within 0.2 us needs a
time constant of 87 ns, 100 uS of g_m and a tail of about 7 uA, which the
power row cannot carry (section 8). The steps that move CB happen when the
activations change, 0.8 us before the release, so at a time constant of
0.2 us a 100 mV step has fallen below 1 mV by 0.2 us after the release.
What the buffer cannot follow is RBL still moving after the release: it
lags a ramp of RBL by the time constant times the slope, so the drains stay
within 20 mV of RBL in the 64 uA range only while RBL moves less than
0.1 V/us from 0.2 us after the release. That is a demand on the well's
settling, which the clamp of R31 addresses.

The reference itself has a time constant of C_REF / g_m(MCR). CBREF now
carries only MCR (60 um2 of gate), MCS and the gate of M1, about 0.6 pF,
and MCR's g_m is 3.7 uS at zero cells in the 16 uA range (0.13 uA), so the
reference takes about 0.16 us there and 40 ns at 16 cells. In the 16 uA
range at zero cells the reference is therefore slower than the buffer.

4 Loop
======

The second pole is the mirror node DN: M3 at 1.75 uA has about 20 uS, and
DN carries about 0.22 pF (the gates of M3 and M4 and the drain of M1), so
the pole is near 14 MHz, with the mirror's zero at twice that. The load is
passive (a capacitance with a series resistance through the cascode's
channel), so it adds no phase lag beyond 90 degrees. At 5.5 MHz, the
unity-gain frequency in the 16 uA range, the mirror costs about 10 degrees,
so the phase margin is about 80 degrees there and about 87 degrees in the
64 uA range. The stability bench cuts the loop between CB and FB and holds
it to 60 degrees at zero and 16 cells.

5 Headroom
==========

The buffer copies CBREF, so the cascodes and output units keep the
headroom that they had with MCR on CB, and output_window at 1.1 V with
V_INT at 0.70 V is unchanged except for the buffer's offset. Inside the
buffer the limits are listed below (kit levels at a few microamps, by
hand).

========================== ============================== ===============
Device                     Worst case                     Margin
========================== ============================== ===============
MT, V_SD                   fs_hot, zero cells, CB 0.85 V  about 80 mV
M1, V_SD                   sf_cold, 16 cells, CB 0.21 V   about 0.2 V
M4, V_DS                   sf_cold, 16 cells              0.21 V
========================== ============================== ===============

At fs_hot the servo now holds V_F at 0.115 V at zero cells (servo reach
failure note), which lifts CB to 0.85 V. MT is wide enough to sit in weak
inversion, where 80 mV (2.7 U_T at 70 C) still passes 93 % of its current.
With V_F at 0.18 V, CB falls to about 0.79 V and MT has 140 mV.

6 Offset
========

The drains follow CB one for one, and each millivolt of NA against RBL
moves the ratio by 1 mV / (r_o I) with r_o I about 1.8 V a unit, so
0.056 % a millivolt. With A_VT = 5.856 mV um the pair (40 um2 a device)
has sigma(V_T) of 1.3 mV. The loads (16 um2) add their own 1.8 mV scaled by
g_m3 / g_m1, about a half, so the random offset is about 1.6 mV, a ratio
sigma of 0.09 %. The systematic offset comes from the loads' drains, at
V_GS (about 0.45 V) and at CB (0.21 to 0.95 V); at L = 4 um it is under
1 mV.

7 IDLE and start-up
===================

The buffer has no enable and runs whenever NBIAS is up, so in IDLE, with
QRST asserted, it holds CB at the replica's level and draws its full
current. At power-up it follows the replica: until NBIAS rises the tail is
off and CB floats, which at worst leaves the cascodes off or fully on and
forward-biases nothing, since NA and NB cannot rise above RBL through the
units. Once NBIAS is up, CB settles within a microsecond, well inside the
start-up bench's 10 us.

8 Supply current
================

MB takes 0.5 uA and MT 3.5 uA, 4.0 uA in all, 4.8 uW at 1.2 V. The power
bench read 230.5 uW at tt (64 uA range, 16 cells) against 250 uW, and the
19 uW left is shared with the well clamp, so the buffer takes no more.
