.. ---------------------------------------------------------------------------
.. clamp_dead_band.rst  the well clamp's dead band at both ends of temperature
.. ---------------------------------------------------------------------------

Dead band of the well clamp at 0 C and at 70 C
==============================================

The well clamp's outputs must carry no current while RBL sits within its
dead band. Two versions failed this, one at each end of the temperature
range. The figures below come from the scratch copies of the fullscale
deck named in the attempt record on the well's charge in SETTLE (section 3),
extracted core with the other blocks as schematics, one nominal sample.

Cause
-----

With low-threshold diodes and outputs of 16 um and 160 um, the diodes
still conducted 0.1 to 0.2 uA at 70 C with only 0.1 V across them, and the
outputs copied that tenfold: at fs_hot the clamp pushed 1.35 uA and pulled
2.28 uA with RBL inside its band (operating point, zero cells, 16 uA
range). The offset sources, in moderate inversion, were in triode there and
could not pull the diodes' drains up to VDD. Standard-threshold pfets in the
same places leaked only picoamperes, but at ss_cold they need about 0.9 V
to conduct a few microamperes, so the clamp could not push at all and V_F
reached 0.24 V during SETTLE.

Fix
---

Low-threshold diodes of W = 2 um and outputs of 10 to 20 um, so that they
run near moderate inversion at their full current and leak three orders
less at the band's edge, and offset sources of 33 um in weak inversion,
which pull the diodes' drains to within a few tens of millivolts of VDD.
Every output is cut by a standard-threshold switch once QRST is released.
At fs_hot the clamp's outputs then carry 1 uA or less inside the band, and
picoamperes at the cold corners.
