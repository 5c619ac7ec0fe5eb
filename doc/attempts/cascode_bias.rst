.. ---------------------------------------------------------------------------
.. cascode_bias.rst  attempts on the output drains and history_error
.. ---------------------------------------------------------------------------

Attempts on the output drains
=============================

The plan holds the output units' drains (NA, NB) within 20 mV of RBL from
0.2 us after the release of QRST, after each of the four largest steps, and
history_error at 0.2 LSB. Every figure below is from the extracted core with
the other blocks as schematics, no mismatch samples. The drain figures are
given as the value at the release, then the extremes from 0.2 us after it.

1 Class-A buffer
----------------

The five-transistor buffer of the design note's first draft, before the
leaf's first commit, in a scratch copy of the fullscale deck of commit
9ba5af4 with probes on NA, NB, CB and CBREF.

``signoff sim SCRATCH.toml fsprobe --corner ss_cold --at range64=0 --samples 0 -j 1``

16 cells in the 64 uA range to zero cells in the 16 uA range: NA -443 mV,
then -302 to +131 mV. MCR on CB gave -147 mV, then -109 to +141 mV. The
other steps stayed within 31 mV from 0.2 us (failure note on the cascode
bias slew).

2 Tail boost and range kick
---------------------------

A diode from VDD onto TAIL: NA -441 mV in the same step. A 2 pF capacitor
from RANGEB onto CB in its place: NA -171 mV, then -112 to +126 mV, while the
zero to 16 cell step that follows it moved from -10 to +153 mV at the
release. Both were dropped.

3 Class-AB buffer
-----------------

Commit d1bc2d3, same scratch deck.

``signoff sim SCRATCH.toml fsprobe --corner CORNER --at range64=R --samples 0 -j 1``

At ss_cold and tt in both ranges every step but a change into the 16 uA
range that ends at zero cells kept NA within 21 mV of RBL from 0.2 us. NB
reached 29 mV at ss_cold, where the reference alone leaves NB 12 mV above
RBL at 16 cells (operating point). The change into the 16 uA range that ends
at zero cells read -205 mV (ss_cold) and -158 mV (tt) at the release.

4 Fullscale deck of merge 77d8601
---------------------------------

The same leaf in the rewritten fullscale deck, which takes the four largest
steps as back-to-back conversions.

``signoff sim signoff/beryl.toml fullscale --corner CORNER --at range64=0 --samples 0 -j 1``

history_error 0.445 LSB at ss_cold and 0.360 LSB at tt, all of it in the
step from 16 cells in the 64 uA range to zero cells in the 16 uA range
(NA -159 mV at ss_cold from 0.2 us). Scratch copies of the same deck gave
0.648 and 0.187 LSB with MCR on CB (the mirror of commit 9ba5af4) and 0.241
and 0.137 LSB with an ideal unity-gain source on CB.

5 Load capacitor
----------------

CC of 4 pF from CB to VDD for the loop's margin (failure note on the cascode
bias loop margin), 0.8 uA followers.

Same command: history_error 0.356 LSB at ss_cold, 0.250 LSB at tt. The
slower loop left NA 20.1 mV below RBL 0.2 us after the zero to 16 cell step
with a range change at tt.

6 Wider input devices
---------------------

The four input devices at W = 40 um, L = 2 um, to lower V_SG and win
headroom at high CBREF. Same command: history_error 0.394 LSB at ss_cold,
0.278 LSB at tt, and the buffer's margin fell to 60.8 degrees at ff_hot.
Dropped.

7 Followers at 1 uA
-------------------

Commit 41ae2e8, the design of the note. The table below gives the worst
drain against RBL from 0.2 us after the release over NA and NB (NA alone in
the 64 uA range, where NB floats), and history_error.

``signoff sim signoff/beryl.toml fullscale --corner CORNER --at range64=R --samples 0 -j 1``

======= ===== ============ ============ ============ ============ =========
Corner  Range Rise, change Fall, same   Fall, change Rise, same   History
======= ===== ============ ============ ============ ============ =========
tt      16    -20.1 mV     -9.7 mV      -132.6 mV    -11.0 mV     0.247 LSB
ss_cold 16    36.3 mV      8.1 mV       -205.9 mV    16.7 mV      0.355 LSB
ff_hot  16    -26.2 mV     -26.3 mV     -28.6 mV     -15.4 mV     0.088 LSB
sf_cold 16    -13.9 mV     5.9 mV       -169.8 mV    -3.0 mV      0.281 LSB
fs_hot  16    -19.5 mV     -38.7 mV     -42.8 mV     -10.0 mV     (none)
tt      64    4.0 mV       -6.7 mV      10.5 mV      -2.9 mV      0.006 LSB
ss_cold 64    18.0 mV      2.0 mV       15.8 mV      11.6 mV      0.017 LSB
ff_hot  64    -9.4 mV      -14.2 mV     -14.0 mV     -9.5 mV      0.004 LSB
sf_cold 64    19.8 mV      -1.7 mV      11.1 mV      12.0 mV      0.012 LSB
fs_hot  64    14.8 mV      -20.3 mV     -11.2 mV     -4.8 mV      0.020 LSB
======= ===== ============ ============ ============ ============ =========

At fs_hot in the 16 uA range the deck stops because the current does not
settle inside the window, with MCR on CB and with the ideal source as well,
so its drains were read from the deck's wave files and it has no history
figure. At ss_cold in the 16 uA range NB stays 31.6 to 36.3 mV above RBL
after the change into the 16 uA range with 16 cells, and the ideal source
gives 30.6 mV there, so that part is the reference's.

The step from 16 cells in the 64 uA range to zero cells in the 16 uA range
is out of reach with this bias alone. V_F falls to 0.002 to 0.04 V during
SETTLE (the well's charge, design review R31), CBREF follows RBL to within
about 0.45 V of VDD, and the followers run out of headroom. The ideal
source still leaves NA 24 to 46 mV from RBL there, so the row waits on the
well clamp that holds RBL while QRST is asserted.
