.. ---------------------------------------------------------------------------
.. overflow.rst  overflow flag never set by an overload
.. ---------------------------------------------------------------------------

Overflow flag
=============

The first sequencer with an overflow output asserted it when all 128
decisions were 1. The logic bench around the model, with a 64 uA range ratio
of 0.4 so that 16 cells overload, read COUNT 127 with overflow low.

Cause
-----

C_INT is released at V_RST, 22.5 mV below V_TH, so the first decision of
every conversion is 0 unless the release error lifts V_INT above the trip
point. A full overload therefore counts 127.

Fix
---

overflow is asserted with DONE at 127 and 128 counts. The logic bench checks
both, with and without a release error that lifts the first decision.
