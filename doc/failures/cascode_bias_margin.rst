.. ---------------------------------------------------------------------------
.. cascode_bias_margin.rst  cascode bias loop margin with the bare gate load
.. ---------------------------------------------------------------------------

Cascode bias loop margin
========================

The class-AB cascode bias of commit d1bc2d3, with nothing on CB but the
cascode gates, read 35.8 degrees at 3.2 MHz at tt, 16 uA range, 16 cells in
the stability bench after merge 77d8601, cut at the buffer's sense input.
At zero cells the loop's phase rose by 230 degrees between 50 kHz and
1 MHz while its gain fell, and the bench's margin read 401 degrees.

Cause
-----

In the 16 uA range the cascodes carry current, so their sources follow
their gates and most of the gate capacitance is bootstrapped. The follower
has a pole at its source (the output units' drains and the cascode well),
so above about a tenth of that pole the bootstrap fades and the load grows
from 0.3 pF towards its full gate capacitance. A capacitance that grows
with frequency adds phase lag beyond 90 degrees, and a follower loaded by a
capacitance also shows a negative input conductance at its gate, which
gives the loop gain a right-half-plane pole at zero cells. The five
transistor first cut would have met the same load.

Fix
---

CC, 4 pF of cap_mim_m3_1 from CB to VDD in the leaf, makes the load a fixed
capacitance with a small part that varies. At commit 41ae2e8 (1 uA
followers) the stability bench reads 64.0 to 89.7 degrees for the buffer's
loop at every corner and both ranges, the least at ff_hot, 16 uA range,
zero cells. A 3 pF capacitor left 61.1 degrees there. The price is speed:
the loop crosses at 0.38 to 1.12 MHz in the 16 uA range and 0.31 to
0.44 MHz in the 64 uA range.
