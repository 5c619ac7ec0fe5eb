.. ---------------------------------------------------------------------------
.. input_impedance.rst  bitline input impedance above its limit
.. ---------------------------------------------------------------------------

Bitline input impedance
=======================

The zin bench measures the bitline input impedance at 100 kHz with QRST
open, 64 uA range and 16 cells. The specification's limit is 1 kOhm. Three
values of C_QFG were tried at tt: 10.8 pF, 30 pF and 19 pF, and none met the
limit. Those three figures came from the first form of the bench, which
multiplied the whole bitline voltage by the test sine. Its 1 V of DC leaked
into the result on the uneven time points, by up to a factor of two. The
bench now takes the mean off first, and the pp amplitude of the bitline
agrees with it. With C_QFG of 19 pF, the 8 pF range kick capacitor and the
tracking servo, the zin run of the schematic gives 1642 Ohm at tt and
1912 Ohm at fs_hot.

Cause
-----

The bulk drive and the QFG coupling give the input units a transconductance
of k gm + gmb, where k is the share of the G capacitance that goes to RBL.
At 20 uA a unit the units run at an inversion coefficient of about 4, so
most of their gate capacitance goes to the channel and not to the well. The
top device of each self-cascode is in triode with its channel near VDD, and
the cascode half's gate-source capacitance ends on that same node, so by a
hand estimate from the gate areas more than 100 pF of G goes to AC ground
against 19 pF of C_QFG. With the units' gm near 1.3 mS at 80 uA and gmb
near a third of it, both estimated by hand, the measured impedance puts k
near 0.2.

Fix
---

None yet. The plan's coupling assumes units in weak inversion, where the
gate capacitance goes mostly to the well. That needs about four times the
W/L of the present units at the same area, which in turn needs a new
self-cascode ratio, and it changes full-scale matching, output resistance
and the G capacitance that sets the servo speed. The row stays open.
