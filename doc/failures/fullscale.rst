.. ---------------------------------------------------------------------------
.. fullscale.rst  full-scale error over corners
.. ---------------------------------------------------------------------------

Full-scale error at the cold and hot corners
============================================

The fullscale bench steps the bitline from 0 to 16 cells with a SETTLE of
0.8 us before each reading and ten mismatch samples a corner. In the 16 uA
range the mean error runs from -1.9 % at ss_cold to +1.6 % at ff_hot, and
7 of the 100 runs fall outside 2 % (worst -2.55 % at ss_cold, fullscale run
of the schematic). The 64 uA range stays inside at every corner.

Cause
-----

Two parts add up. The first is a ratio error that changes with current: in a
copy of the bench with 8 us of SETTLE, ss_cold reads 3.2 % high at zero
cells and 0.4 % low at 16 cells, so the difference is 1.3 % low. The input
units run with only V_F across them, against 0.6 V on the output units, and
the self-cascode does not remove the difference. The second part is the
settling of V_F in the 0.8 us SETTLE after the 0 to 16 cell step, which
moves the cold corners by a further 0.8 % (see the note on well servo
settling).

Fix
---

None yet. The row stays open with its figure.
