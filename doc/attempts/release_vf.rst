.. ---------------------------------------------------------------------------
.. release_vf.rst  attempts on V_F at the release of QRST
.. ---------------------------------------------------------------------------

Attempts on release_vf and step_release_vf
==========================================

Both rows ask for V_F of 0.15 to 0.21 V when QRST opens. release_vf reads
the convert bench (11 cells after 16 in the other range), and
step_release_vf the fullscale bench (0 to 16 and 16 to 0 cells, with and
without a range change). Every figure is from the schematic with no
mismatch samples.

1 New units with the first-cut servo
------------------------------------

Low-threshold units at IC below 1, 6.4 pF of C_QFG, kick capacitor of
2.6 pF, servo input pair W = 2 um, L = 3 um.

``signoff sim signoff/beryl.toml fullscale --corner tt --at range64=1 --samples 0 -j 1``

vf_step_release_v 0.085 to 0.229 V, vf_release_v 0.127 V. The tracking tail
was squeezed to 0.1 V by the narrow input pair at 16 cells, so the servo
lost its current when it was needed most.

2 Wide input pair (W = 8 um, L = 2 um), 2:1 output mirrors
----------------------------------------------------------

``signoff sim signoff/beryl.toml stability --corner CORNER --at range64=0 -j 1``

The well loop's phase margin fell to 49.9 deg at tt, 51.3 deg at ss_cold
and 54.8 deg at sf_cold, with its crossover at 175 to 192 kHz, so this
servo was not kept.

3 Wide input pair, 1:1 output mirrors
-------------------------------------

``signoff sim signoff/beryl.toml convert --corner tt --at range64=R -j 1``
``signoff sim signoff/beryl.toml fullscale --corner tt --at range64=R --samples 0 -j 1``

release_vf 0.179 V (16 uA range) and 0.143 V (64 uA range) at tt, 0.177 V
and 0.130 V at sf_cold.
vf_step_release_v 0.117 to 0.213 V (16 uA range) and 0.094 to 0.179 V
(64 uA range) at tt. The stability rows hold 69.3 to 77.9 deg.

4 Fixed tail of 6 uA (extracted core)
-------------------------------------

The servo of attempt 3 with the fixed part of the tail (M5) three times
wider. From here on every figure is from the extracted core with the other
blocks as schematics. The scratch run is the fullscale deck with extra
probes on G, SRV, V_RWL, NA and NB, and no mismatch samples.

``signoff sim /tmp/servo/scratch.toml fs_probe --corner tt --at range64=1 --samples 0 -j 1``
``signoff sim signoff/beryl.toml stability --corner tt --at range64=0 -j 1``

The five releases of the 64 uA range moved from 0.105, 0.191, 0.137,
0.143 and 0.158 V (attempt 3 on the extracted core) to 0.113, 0.192, 0.154,
0.157 and 0.176 V. The well loop's margin fell from 68.0 deg at 92 kHz to
41.8 deg at 207 kHz, so this servo was not kept.

5 Feedthrough cancellation into RBL
-----------------------------------

Two extra output branches of the servo (MJ1 to MJ4) return three quarters
of its output current to RBL with the opposite sign while QRST is asserted,
the share of G's capacitance that ends on the well. This moves the
right-half-plane zero of the G to RBL path out, and the fixed tail was then
raised. Commit 588cbcf holds the 4 uA version.

``signoff sim signoff/beryl.toml stability --corner CORNER --at range64=0 -j 1``
``signoff sim signoff/beryl.toml convert --corner CORNER --at range64=1 -j 1``
``signoff sim signoff/beryl.toml fullscale --corner tt --at range64=R -j 1``

The table below gives the well loop's margin at tt and zero cells in the
16 uA range, and the scratch run's five releases in the 64 uA range.

=========== ================== =====================================
Fixed tail  Well loop          Releases, periods 0 to 4 (V)
=========== ================== =====================================
2 uA        79.4 deg, 91 kHz   not run
4 uA        73.1 deg, 144 kHz  see below
5 uA        70.6 deg, 167 kHz  0.117, 0.192, 0.154, 0.174, 0.161
8 uA        65.7 deg, 221 kHz  0.123, 0.192, 0.162, 0.183, 0.159
=========== ================== =====================================

With the 4 uA tail, release_vf is 0.154 V at tt and 0.141 V at sf_cold in
the 64 uA range, and step_release_vf over ten samples at tt is 0.106 to
0.195 V (64 uA range) and 0.132 to 0.217 V (16 uA range). The well loop
holds 72.7 to 76.3 deg at tt, ss_cold and sf_cold. At fs_hot the servo runs
into VDD at zero cells (failure note: Well servo reach at the fast pfet
corners), the cancellation branches then draw 1.8 uA from RBL, and the
stability run stops on its 4 uA check of the mirror output (5.76 uA). The
margin row at fs_hot was met before, so this servo was not kept either
(failure note: Feedthrough cancellation at the servo's rail).

6 Cancellation cut near VDD
---------------------------

As attempt 5, with MJ1 and MJ2 supplied through a low-threshold pfet (MJ5)
whose gate is SRV, so that the cancellation stops when SRV nears VDD.

``signoff sim signoff/beryl.toml stability --corner CORNER --at range64=0 -j 1``

With MJ5 at W = 40 um the margin at fs_hot was 79.8 deg with the output
check met, but the margin at tt fell to 56.2 deg, because at tt SRV sits
only 0.25 V below VDD and MJ5 already limits the cancellation. At
W = 160 um tt gave 60.0 deg and fs_hot failed the output check again
(5.02 uA). The servo of attempt 3 was restored (commit ba10166).

7 Servo of attempt 3 on the extracted core
------------------------------------------

Commit ba10166. Runs marked (m) include the replica with its range kick on
V_RWL (merge 09058ba).

``signoff sim signoff/beryl.toml convert --corner CORNER --at range64=R -j 1``
``signoff sim signoff/beryl.toml fullscale --corner CORNER --at range64=R -j 1``

release_vf is 0.178 V (tt, 16 uA range), 0.154 V (tt, 64 uA), 0.175 V
(sf_cold, 16 uA, m), 0.141 V (sf_cold, 64 uA), 0.138 V (fs_hot, 16 uA, m)
and 0.167 V (fs_hot, 64 uA, m). The miss at fs_hot in the 16 uA range is
the corner where G must sit close to VDD (failure note: Well servo reach
at the fast pfet corners). step_release_vf over ten
samples (m) is 0.108 to 0.234 V (tt, 16 uA) and 0.134 to 0.205 V (tt,
64 uA), with the lowest samples at 0.072 and 0.121 V at sf_cold and 0.071
and 0.105 V at fs_hot.

Analysis
--------

In the fullscale bench the bitline current itself is still moving when QRST
opens: after a range change IREF dips from 15.2 to 6 uA and V_RWL takes
about 2 us to settle, and after the 0 to 16 cell step V_RWL drops by 0.1 V.
With an ideal bitline step (scratch deck of the same netlist at tt, 64 uA
range) V_F at the release is 0.134 to 0.251 V. Below 16 cells the loop is
set by the right-half-plane zero of the G to RBL path, and with about 40 pF
on G and a coupling near 0.6 the relaxation of RBL at zero cells has a time
constant of the order of 1 us, which is longer than SETTLE allows for a
50 mV error.

On the extracted core the 16 to 0 cell steps and the change into the
64 uA range at zero cells give the lowest releases. The servo must then
raise G by about 80 mV on about 40 pF, and the
loop crossover that 60 deg of margin allows at zero cells (about 90 kHz
without cancellation, 150 kHz with it) gives a time constant of 1 to 2 us
against 0.8 us of SETTLE. The cancellation raised the releases after the
16 to 0 steps by 12 to 25 mV in the fullscale runs, but the convert run at
tt gives the same 0.154 V with or without it. It can be kept only once G
reaches VDD at the fast pfet corners, so that the servo never sits at its
rail during QRST. Periods 0 and 4 of the
fullscale run, the steps with a range change, also carry the replica's
V_RWL settling, which still moves by 5 % at the release.

