.. ---------------------------------------------------------------------------
.. well_clamp_balance.rst  the first well clamp stops G with current flowing
.. ---------------------------------------------------------------------------

Well clamp leaves current at the release
========================================

The first well clamp, which drove G from its own current with no servo
pair beside it, held V_F at 0.15 to 0.20 V until the release, but 1 us
later V_F read 0.097 to 0.157 V at ss_cold and 0.034 to 0.063 V at fs_hot
in the 16 uA range (attempt record on the well's charge in SETTLE,
section 1: a scratch copy of the fullscale deck, extracted core with the
other blocks as schematics, one nominal sample).

Cause
-----

G stops where its two drive outputs carry equal currents. That is the
point of zero clamp current only if both rectifying diodes are off there,
or if the clamp and G outputs copy the diodes with the same error. Neither
held: the offset sources were mirrored from a diode at another drain
voltage, so at ss_cold both diodes conducted, and the clamp outputs copied
their diodes with drain voltages of 0.18 V and 0.9 V. At fs_hot G also
stayed 0.21 V below VDD.

Fix
---

The kept design leaves the servo's own pair to hold V_F, so the clamp only
has to be idle inside its dead band, and its diodes and outputs are sized
so that they are (failure note: Dead band of the well clamp at 0 C and at
70 C).
