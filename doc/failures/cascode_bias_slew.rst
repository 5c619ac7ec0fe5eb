.. ---------------------------------------------------------------------------
.. cascode_bias_slew.rst  class-A cascode bias loses CB at a range change
.. ---------------------------------------------------------------------------

Cascode bias slew after a range change
======================================

The first cut of the cascode bias was the five-transistor buffer of the
design note's first draft: a low-threshold pfet pair on a 3.5 uA tail from
NBIAS, with a 0.5 uA bias branch. It was run before the leaf's first commit
(d1bc2d3), in a scratch copy of the fullscale deck of commit 9ba5af4 with
probes on NA, NB, CB and CBREF, extracted core, no samples. At ss_cold in
the 16 uA range, after 16 cells in the 64 uA range stepped to zero cells in
the 16 uA range, NA sat 443 mV below RBL at the release and moved from
-302 to +131 mV against RBL from 0.2 us after it. MCR on CB had given
-147 mV at the release in the same deck.

Cause
-----

Two things went wrong, one after the other.

In the 64 uA range NB sits at VDD, and MCB's 12 pF of gate is tied to it
through the B units in triode. At the change into the 16 uA range NB falls
by about V_F within 0.1 us and drags CB from 0.27 to 0.01 V. MCR on CB had
pulled it back at once, since a diode from RBL conducts harder the further
CB falls. The class-A buffer can return only its tail current, so it took
1.3 us to bring CB back.

During that step V_F collapsed to 0.03 V (the well's charge, design review
R31), so RBL and with it CBREF rose to within 0.45 V of VDD. The tail then
had no headroom, TAIL sat at VDD, and the buffer neither pulled down nor
followed, which left CB 230 mV above CBREF when RBL came back.

Fix
---

A diode from VDD onto TAIL, to raise the tail when TAIL follows CB down,
gave nothing measurable (NA 441 mV below RBL at the release), because TAIL
cannot fall below CB by more than the pair's V_SG. A 2 pF capacitor from
RANGEB onto CB put back part of the charge (NA 171 mV below RBL at the
release) but shifted the following steps, and it holds only at one V_F.

The leaf was redrawn as a class-AB stage (commit d1bc2d3): each input
device takes its source from a flipped voltage follower on the other input,
so the input difference lands on both devices and the output current is not
limited by a tail. In the same scratch deck CB came back from 0.09 to
0.42 V within 0.3 us, and every other step kept NA within 21 mV of RBL
from 0.2 us after the release (ss_cold and tt, both ranges). The collapse
of V_F is left, and at ss_cold and tt it still takes
CBREF out of the buffer's input range (attempt record of the cascode bias).
