.. ---------------------------------------------------------------------------
.. input_impedance.rst  bitline input impedance above its limit
.. ---------------------------------------------------------------------------

Bitline input impedance
=======================

The zin bench measures the bitline input impedance at 100 kHz with QRST
open, 64 uA range and 16 cells. The specification's limit is 1 kOhm. Three
values of C_QFG were tried at tt: 10.8 pF, 30 pF and 19 pF, and none met the
limit. The last whole-column run at tt gave 1844 Ohm with C_QFG of 19 pF and
the 8 pF range kick capacitor on G (zin run of the schematic).

Cause
-----

The bulk drive and the QFG coupling give the input units a transconductance
of k gm + gmb, where k is the share of the G capacitance that goes to RBL.
At 20 uA a unit the units run at an inversion coefficient of about 4, so
most of their gate capacitance goes to the channel and not to the well. The
top device of each self-cascode is in triode with its channel near VDD, and
the cascode half's gate-source capacitance ends on that same node, so more
than 100 pF of G goes to AC ground against 19 pF of C_QFG. The measured
impedance puts k near 0.1.

Fix
---

None yet. The plan's coupling assumes units in weak inversion, where the
gate capacitance goes mostly to the well. That needs about four times the
W/L of the present units at the same area, which in turn needs a new
self-cascode ratio, and it changes full-scale matching, output resistance
and the G capacitance that sets the servo speed. The row stays open.
