.. ---------------------------------------------------------------------------
.. clamp_at_rest.rst  the well clamp conducting at rest at fs_hot
.. ---------------------------------------------------------------------------

Well clamp conducting at rest
=============================

With the dead-band well clamp beside the servo, the stability bench at
fs_hot, 16 uA range, found no 0 dB crossing in the well loop, and the
clamp's own loop peaked 0.3 dB under unity, so pm_deg failed. The same
bench without the clamp reads 77.8 deg there. Both figures come from the
stability bench run with the scratch circuits of the attempt record on the
well's charge in SETTLE (section 4), extracted core with the other blocks
as schematics, one nominal sample.

Cause
-----

At fs_hot with zero cells the input units need only about 12 mV of V_SG, so
G must sit within about 12 mV of VDD. The servo's pull-up works in triode
there, and the operating point with QRST asserted rests at V_F of 0.139 V,
37 mV under its target and outside the clamp's band of about 31 mV at
70 C. The clamp then conducts at rest and holds RBL, which takes the loop
gain that the servo's loop needs.

Fix
---

The clamp was not kept (attempt record on the well's charge in SETTLE).
It needs a servo that reaches VDD at fs_hot first (design review R33).
