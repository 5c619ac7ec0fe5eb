.. ---------------------------------------------------------------------------
.. well_clamp.rst  attempts on the well's charge in SETTLE
.. ---------------------------------------------------------------------------

Attempts on the well's charge in SETTLE
=======================================

The rows concerned are step_release_vf (V_F from 1 us after each of the
four largest steps, 0.15 to 0.21 V), history_error (at most 0.2 LSB) and
fullscale. Every figure is from a scratch copy of the fullscale deck of
benches/fullscale.sp with G, SRV and the clamp's internal nodes written out,
run on the extracted core with the other blocks as schematics, one nominal
sample, 16 uA range unless named, SETTLE of 8 clocks:

``signoff sim SCRATCH.toml BENCH --corner CORNER --at range64=R --samples 0 -j 1``

The scratch configurations include signoff/beryl.toml and name the scratch
circuits by other cell names, so that the project's netlists are not
replaced. None of these circuits is kept in the project except the last.

0 Stand-ins for the concept
---------------------------

Before any transistor version, behavioural current sources stood in for a
clamp (g_cl from VFREF - RBL into RBL) and for a G drive (g_s from the same
difference into G), both on only while QRST is asserted, beside the
existing servo. They are a check of the idea, never part of the column.
At ss_cold with g_cl = 800 uS and g_s = 400 uS the four steps gave V_F of
0.163 to 0.193 V with the range kick removed and 0.171 to 0.209 V with it,
and history_error fell from 0.648 LSB to 0.034 LSB. A clamp alone, with
g_s = 0, gave V_F down to 0.092 V. So the clamp must come with a G drive
of about half its own gain.

1 Clamp that drives G alone
---------------------------

A differential pair on VFREF and RBL with diode loads beside offset sources
(dead band), driving the clamp outputs tenfold and G fivefold, and no
servo pair. With offset sources of 4.4 uA, V_F 1 us after the release was
0.097 to 0.157 V at ss_cold; with 5.2 uA, 0.128 to 0.199 V at ss_cold and
0.034 to 0.063 V at fs_hot, with G held 0.21 V below VDD. Both diodes
conducted in the operating point (failure note: Well clamp leaves current at
the release).

2 Two-stage servo with a dead-band clamp
----------------------------------------

The servo became a two-stage Miller amplifier (pair, mirror, common-source
pfet output with a fixed sink) for reach near VDD, beside a separate
dead-band clamp. In operating points V_F held within 1 to 8 mV of its
target at every corner, with G at VDD - 15 mV at fs_hot. Its loop, cut at
the servo's input (scratch AC deck), crossed at 86 to 209 kHz with 5 to
84 deg: with G driven as a voltage the well node adds a pole near 25 kHz
at tt and sf_cold, where the margin was 9 and 5 deg, and inside the
clamp's dead band nothing else holds RBL. In the transient V_F after the
four steps spread from 0.052 to 0.242 V at tt. Not kept.

3 Dead-band clamp as the only G drive
-------------------------------------

Version 1 with standard-threshold diodes and outputs, then low-threshold
ones of 2 um: the dead band held at the cold corners (picoamperes in the
outputs), but G then floats inside the band, and its operating point lay
at the band's edge, 9 to 29 mV above VFREF. With the 2 um devices V_F after
the steps was 0.115 to 0.242 V at tt, ss_cold and sf_cold and
history_error 0.014 to 0.080 LSB, and at fs_hot the current still drifted
at the window's end. Not kept, because V_F had no precise holder inside
the band (failure note: Dead band of the well clamp at 0 C and at 70 C).

4 Dead-band clamp beside the existing servo
-------------------------------------------

Version 3 beside the existing servo, the QRST switch widened (failure note:
QRST switch resistance at mid-rail), the servo's output cut while QRST is
released, and the range kick at 28 um a side. Without the cascode bias
buffer, one nominal sample:

======== ====== ================ ================= ================= ===================
Corner   Range  V_F (V)          history (LSB)     fs_error_pct (%)  fs_static_pct (%)
======== ====== ================ ================= ================= ===================
tt       16 uA  0.128 to 0.199   0.037             0.45              0.45
ss_cold  16 uA  0.141 to 0.208   0.027             -0.63             -0.31
sf_cold  16 uA  0.126 to 0.200   0.025             0.29              0.18
ff_hot   16 uA  0.107 to 0.195   0.051             0.54              0.11
fs_hot   16 uA  0.085 to 0.180   0.098             -1.10             -7.10
tt       64 uA  0.154 to 0.196   0.019             0.37              0.40
ss_cold  64 uA  0.159 to 0.203   0.033             -0.31             0.03
fs_hot   64 uA  0.128 to 0.187   0.037             0.42              0.35
======== ====== ================ ================= ================= ===================

The full scale here sums the settled currents after each release with the
memory. At fs_hot in the 16 uA range the operating point with QRST
asserted reads 7 % low, because the servo cannot bring G within 12 mV of
VDD there (design review R33), RBL leaves the dead band and the clamp
carries the difference until the release.

With the kick at 36 um the rise with a range change read 0.229 V at
ss_cold, at 22 um the fall with a range change read 0.130 V there. SETTLE
of 10 clocks moved the lowest V_F at ss_cold from 0.141 to 0.146 V, and a
tail twice as large changed nothing, so neither was kept. With the cascode bias
buffer and ten mismatch samples at tt the fullscale row read -0.96 to
1.54 % and history_error 0.004 to 0.039 LSB in both ranges, and
step_release_vf 0.126 to 0.213 V.

The stability bench then found no 0 dB crossing in the well loop at fs_hot
in the 16 uA range (failure note: Well clamp conducting at rest), a row that
is met without the clamp, so this version was not kept either.

5 Kept: the servo's own changes without the clamp
-------------------------------------------------

The servo's output cut while QRST is released, the wide QRST switch and the
range kick of 16 um a side, with the cascode bias buffer: history_error
0.116 LSB and fs_error_pct 0.18 % at ss_cold, 0.117 LSB and 0.69 % at tt,
one nominal sample (the kick's table is in the design note, section 4), and
the stability bench at fs_hot, 16 uA range, 77.8 deg. V_F after the fall
with a range change stays at 0.097 to 0.105 V, so step_release_vf stays
open.
