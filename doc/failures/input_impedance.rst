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

The second cut runs its units at an inversion coefficient of about 0.7 at
20 uA (low-threshold self-cascode, 64 fingers of 10 um, L = 1.6 and 0.8 um),
so most of their gate charge ends on the well. The zin runs of the schematic
give 754 to 987 Ohm at tt, ss_cold, ff_hot and sf_cold. At fs_hot the bench
reads 1642 Ohm while RBL drifts by 1.6 mV across its window, and the same
mirror on an ideal bitline source gives 949 Ohm, so that corner stays open
(design note: QFG mirror core, output cascodes and servo).
