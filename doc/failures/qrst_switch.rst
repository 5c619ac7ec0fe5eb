.. ---------------------------------------------------------------------------
.. qrst_switch.rst  QRST switch cut off at the slow pfet corners
.. ---------------------------------------------------------------------------

QRST switch at low G
====================

At sf_cold and ss_cold (1.1 V, 0 C) the startup runs of the schematic saw G
settle in 13 to 17 us and V_F of 0.34 to 0.51 V at the end of SETTLE after a
range change. The servo output sat at 10 mV while G stayed near 0.5 V.

Cause
-----

The QRST switch was a single low-threshold pfet with its gate at VSS. It
cannot pass G below its threshold, and the slow pfet corners need G near
0.45 V at 16 cells, so the servo lost control of G.

Fix
---

An nfet in parallel, driven by QRST, passes the low end. The startup bench
at sf_cold, 16 to 64 uA, then gives V_F of 0.200 V at the end of SETTLE and
settles in 9.4 us.
