.. ---------------------------------------------------------------------------
.. code_centre.rst  11-cell code low at tt after the C_INT change
.. ---------------------------------------------------------------------------

Code of 11 cells below its window at tt
=======================================

With C_PK of 30.05 x 30.05 um, sized on the packet deck for 74.4 counts at
15 uA, the convert bench at tt (schematic) read COUNT 72 (10.4 LSB) in
both ranges, against 10.5 to 11.5 LSB.

Cause
-----

The packet was right for 15 uA, but the column delivers 2 to 3 % less.
The stability bench prints the mirror output at 3.871 uA and 19.425 uA for
4 and 20 uA at tt in the 16 uA range. IREF is fed from a kit pfet current
source that works with about 0.18 V across it, and the replica copies what
enters the pin.

Fix
---

C_PK went to 29.65 x 29.65 um (1.78 pF, 2.6 % less), which centres the
code at tt on the column as it stands.
