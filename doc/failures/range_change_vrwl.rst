.. ---------------------------------------------------------------------------
.. range_change_vrwl.rst  slow V_RWL after the 16 to 64 uA change
.. ---------------------------------------------------------------------------

V_RWL after a change to the 64 uA range
=======================================

The startup bench on the schematic took 1.13 us for V_RWL to settle within
1 % after the change from the 16 to the 64 uA range at fs_hot, against
0.8 us. With IREF fed from the kit pfet source it took 2.43 us (startup,
fs_hot, 64 uA range).

Cause
-----

V_RWL must rise by 0.16 to 0.19 V between the ranges. The OTA tail comes
from NBIAS, whose current is drawn by replica ports at V_RWL. Right after
the change only a quarter of those ports stay on at the old V_RWL, so the
tail falls from 2 uA to about 0.5 uA and the OTA slews the 7 pF on V_RWL at
about 0.06 V/us. The change the other way is fast, because the tail grows.

Fix
---

A 1.5 pF capacitor from RANGE onto V_RWL steps V_RWL by about 0.15 of VDD
at the edge, close to the step that the ports need at every corner, so the
OTA settles only the rest with its full tail. V_RWL now settles within 1 %
in 0.03 to 0.39 us after either change at every corner (startup runs of the
schematic, all five corners, both ranges), and the V_RWL loop keeps at
least 77 degrees (stability, all corners, both ranges).
