.. ---------------------------------------------------------------------------
.. startup_forward_bias.rst  the well's forward bias after power-up
.. ---------------------------------------------------------------------------

Forward bias of the well after power-up
=======================================

The startup bench prints the largest forward bias of the well's junctions
(VDD, NA and NB against RBL) over the supply ramp and the range change.
It reads up to 0.50 V at sf_cold and ss_cold, against the project's
0.3 V (startup_forward_bias), and 0.27 V at ff_hot.

The bench first applied all 16 cells from the start of the ramp, a state
that the column cannot reach: the sequencer holds its activations at zero
while RST_N is low. It now applies them at the first START that can take
them, tfirst after the ramp. The row still fails: sf_cold, 16 uA range,
0.504 V against 0.499 V before; tt 0.359 V against 0.381 V; ff_hot 0.271 V
against 0.267 V (signoff sim of the startup bench on the change, one run
each, extracted core with the other blocks as schematics).

Cause
-----

A scratch copy of that run at sf_cold with extra probes shows the well
forward biased before any cell is on. With VDD at 1.1 V 0.2 us after the
ramp, RBL sits at 0.708 V and NBIAS at 0.645 V (0.660 V at 2 us), so
VDD - RBL reaches 0.406 V just before the cells arrive at 1.25 us, and
0.504 V once they do. While the servo and its bias are not yet up, G is not
pulled down, the input units carry little, and the current that the
standing read ports and then the cells draw from RBL comes through the
units' source junctions. The design before the well servo's changes read
0.338 V at tt on the same bench, so the row was never met.

Fix
---

Open; no design change has been tried yet. Candidates are a start-up pull
on G while QRST is asserted and the servo's output is not yet up, in the
manner of the replica's start-up, or holding the read ports off until the
bias is up.
