.. ---------------------------------------------------------------------------
.. dump_recovery.rst  C_INT off V_RST after a range change
.. ---------------------------------------------------------------------------

Dump loop recovery after a range change
=======================================

After a change from the 64 uA to the 16 uA range with 16 cells, the startup
bench found C_INT 33 mV above V_RST at the end of SETTLE at tt, against the
10 mV that the plan allows.

Cause
-----

The mirror output rises to 80 uA at the edge and then falls to about 2 uA
while the well servo finds the new G. The dump loop's sink device has to
follow a 40 to 1 swing of current, and its gate was driven from a 1 uA tail,
so it kept sinking after the output had fallen and pulled C_INT down, then
overshot on the way back.

Fix
---

The standing current into the dump node went from 2 to 8 uA, so the sink
never runs below 8 uA and its gate swings less. The amplifier tail went
from 1 to 3 uA. The error at the end of SETTLE fell to 7.6 mV at tt, and
the dump loop's phase margin at 4 uA rose from 61.3 to 70.1 degrees at
ff_hot (startup and stability runs of the schematic).
