.. ---------------------------------------------------------------------------
.. power_bench_source.rst  power bench counted the IREF bench source
.. ---------------------------------------------------------------------------

Power bench counted the IREF bench source
=========================================

Once IREF came from a kit pfet source, the power bench read 247 uW at tt
in the 64 uA range, 9 uW more than the first cut and 3 uW under the limit
(power run of the schematic with the replica of its start-up rework).

Cause
-----

The source's diode branch draws its own 16 uA from the bench's VDD, so the
bench counted a reference that is not part of the column, on top of the
16 uA that enters the pin.

Fix
---

The source runs from a bench supply of its own, and the power figure counts
the current that enters IREF at VDD. The power run at tt then reads
230.5 uW.
