.. ---------------------------------------------------------------------------
.. servo_settling.rst  well servo too slow after a current step
.. ---------------------------------------------------------------------------

Well servo settling
===================

The startup bench on the schematic measured 10.6 us for G to settle after
the supply ramp at tt in the 64 uA range with 16 cells (limit 10 us). After
a range change with 16 cells, V_F at the end of SETTLE was 0.07 V (64 to 16
uA) and 0.32 V (16 to 64 uA), outside the 0.15 to 0.21 V window at the
release of QRST.

Cause
-----

The loop crossover of the well servo is set by its transconductance and the
G capacitance, and it does not rise with the bitline current. It was 57 kHz
at zero cells and about the same at 80 uA, a time constant of about 3 us.
The right-half-plane zero of the G to RBL path limits the transconductance
at zero cells. G also carries far more than the 50 pF of the plan, because
each of the eight mirror units has 2400 um2 of gate.

Fix
---

The servo tail has a second part that tracks the bitline current. A pfet
pair of an eighth of a mirror unit, on SRV and in a well tied to RBL, feeds
an nfet mirror that adds 5/32 of the bitline current to the 2 uA tail.
The zero rises with the units' gm, so the margin at zero cells stays above
60 degrees (67.9 degrees at tt, 16 uA range) while the loop runs faster at
16 cells. The startup bench then settles in 5.9 us at tt, 64 uA range.

A range change moves G by about 60 mV, more than the servo can slew in
SETTLE. An 8 pF capacitor from RANGEB onto G steps it by about that much at
the edge, so the servo settles only the rest. With both changes V_F at the
end of SETTLE after a range change with 16 cells is 0.185 V (64 to 16 uA)
and 0.210 V (16 to 64 uA) at tt (startup runs of the schematic). A 5 pF
capacitor left 0.147 and 0.243 V.

Open
----

In the CI run of commit 7374339 (schematic), V_F at the release of QRST in
the convert bench is 0.181 V and 0.182 V at tt, but 0.118 to 0.132 V at the
other four corners after the change from the 64 to the 16 uA range. The
kick is sized at tt, and the servo settles the rest too slowly elsewhere.
A step of 16 cells within one range also leaves V_F outside the window (0.11
and 0.26 V at tt, 64 uA range, in a column run with QRST held and the first
servo change only). A smaller G capacitance, which needs smaller mirror
units or a smaller C_QFG, is the remaining fix, and it trades against
full-scale matching and input impedance.
