.. ---------------------------------------------------------------------------
.. range_switch.rst  range switch starved at ss_cold
.. ---------------------------------------------------------------------------

Range switch at ss_cold
=======================

The mirror deck (``signoff sim benches/checks.toml mirror --corner ss_cold
--at range64=0``, schematic leaves with the extracted core) read a ratio of
0.979 at 16 cells and an output conductance of -9.6 %/V of V_INT in the
16 uA range, against 1.005 and -1.35 %/V at tt.

Cause
-----

The three units that join OUT in the 16 uA range pass through a
transmission gate (W=4 um each side) with OUT at 0.45 V. At 1.1 V and 0 C
the pfet is near its threshold and the nfet, with its source at 0.45 V and
its body at VSS, keeps about 0.1 V of overdrive. The gate dropped 0.49 V at
15 uA, and the cascode of the three units left saturation.

Fix
---

The nfet went to W=40 um in eight fingers. The pfet stays at L=1 and went to
W=8 um only, because a short or wide low-threshold pfet leaks into OUT in the
64 uA range at the hot corners (L=0.35, W=20 gave a ratio of 0.379 at zero
cells at fs_hot). The same deck then read, in the 16 uA range, a ratio of
1.001 and -3.9 %/V at ss_cold, 1.002 and -8.3 %/V at sf_cold (over 0.45 to
0.65 V, above the window that a conversion uses), and in the 64 uA range a
ratio of 0.2531 at zero cells at fs_hot against 0.2525 before.
