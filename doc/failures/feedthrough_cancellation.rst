.. ---------------------------------------------------------------------------
.. feedthrough_cancellation.rst  cancellation branches load RBL at fs_hot
.. ---------------------------------------------------------------------------

Feedthrough cancellation at the servo's rail
============================================

With the cancellation branches of the well servo (commit 588cbcf), the
stability run at fs_hot in the 16 uA range (extracted core) measured the
mirror output at 5.76 uA in place of 4 uA at zero cells and stopped on its
output check. The same run without the branches gives 78.99 deg and passes
the check.

Cause
-----

The branches copy the two halves of the input pair to RBL, so they carry
a current only while the pair is out of balance. At fs_hot the servo
cannot bring G close enough to VDD (failure note: Well servo reach at the
fast pfet corners), the pair stays out of balance, and the branches draw
about 1.8 uA from the bitline for as long as QRST is asserted. That
current also disappears at the release.

Fix
---

None kept. A low-threshold pfet on SRV that cuts the branches near VDD
also cuts them at tt, where SRV sits 0.25 V below VDD, and the margin at tt
fell to 56 to 60 deg. The branches were removed (commit ba10166). They can
return once the servo reaches VDD at every corner.
