.. ---------------------------------------------------------------------------
.. servo_output_range.rst  first well servo could not reach low G
.. ---------------------------------------------------------------------------

Well servo output range
=======================

The first well servo was a five-transistor OTA with its output on the drain
of the input pair, a long nfet pair (W=1, L=8) and an 8 uA tail. Over the
corners G must swing from about 0.2 V to near VDD, and that output could
not go below the tail node, which sits a gate-source voltage below the
inputs at VDD - 0.18 V.

Cause
-----

The output of a simple OTA shares its node with the input pair's drain, so
its low end is tied to the input common mode.

Fix
---

The servo is a symmetrical OTA. Two-to-one pfet mirrors copy both halves to
an output stage whose pull-down and pull-up each swing to their rail. Its
loads are low-threshold pfets, because a standard pfet needs about 1 V of
V_SG there. Later the QRST switch gained an nfet side so that the low end
reaches G as well (design note: QRST switch at low G).
