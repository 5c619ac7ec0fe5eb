.. ---------------------------------------------------------------------------
.. steering_switch.rst  steering switch drop at sf_cold
.. ---------------------------------------------------------------------------

Steering switches at sf_cold
============================

The convert bench at sf_cold in the 16 uA range gave COUNT 73, where the
model, from the block decks at the same corner, gave 75 (code_error_lsb
0.4 LSB against 0.3). The mirror deck holds the mirror's output at V_INT
through an ideal meter, and read at sf_cold a ratio of 1.002 at 0.45 V and
an output conductance that steepens above 0.5 V (-0.65 %/V to 0.50 V,
-2.3 %/V to 0.55 V, -7.0 %/V to 0.60 V).

Cause
-----

In the column the mirror's output reaches C_INT through the integrate
steering switch (nfet W=8, pfet W=16, both low threshold). A copy of the
packet deck that printed IOUT - V_INT read 116 mV on average and 179 mV at
most at 20 uA as V_INT rose from 0.40 to 0.70 V at sf_cold (38 mV at tt).
The mirror's output therefore sat where the range switch and the output
cascodes lose current, and the mirror deck, which leaves the switch out,
could not show it.

Fix
---

Both steering pairs, to C_INT and to the dump, went to an nfet of W=32 and a
pfet of W=48, so the output sees the same node in both states. The same
copy of the packet deck then read 50 mV on average and 94 mV at most at
sf_cold, 12 mV at tt, with the packet and the release error unchanged
within 1 %.
