.. ---------------------------------------------------------------------------
.. qrst_switch_midrail.rst  QRST switch too resistive with G at mid-rail
.. ---------------------------------------------------------------------------

QRST switch resistance at mid-rail
==================================

A well clamp that drives G with up to 10 uA of current moved G far more
slowly at ss_cold than its current allowed, and SRV ran 0.2 V away from G
during SETTLE (scratch copy of the fullscale deck with a well clamp of the
attempt record on the well's charge in SETTLE, extracted core with the
other blocks as schematics, one nominal sample).

Cause
-----

At ss_cold G sits near 0.6 V with VDD at 1.1 V. There the core's pfet
switch (W = 1 um, L = 0.35 um, low threshold) and the nfet beside it
(W = 4 um, L = 0.35 um, low threshold) are both under threshold once their
body effect is counted, and together they measured 86 to 136 kOhm between
SRV and G at 0.55 to 0.65 V (operating points of the two switches alone at
ss_cold). With 42 pF on G that is a time constant of 4 to 6 us, and a
current-driven G needs more than the output's compliance to push 10 uA
through it.

Fix
---

A low-threshold pfet of W = 40 um, L = 0.35 um, with its body at VDD, and
the nfet widened to W = 40 um, L = 0.15 um, beside the core's switch. The
pair measured 2.6 to 15 kOhm at 0.55 to 0.65 V at ss_cold and under 6 kOhm
over the same range at sf_cold. At fs_hot, with G within 30 mV of VDD, the
wide pfet conducts with its gate at VDD, so every driver of SRV is cut
while QRST is released and SRV floats with G.
