.. ---------------------------------------------------------------------------
.. startup_ringing.rst  ammeter ringing in the startup bench
.. ---------------------------------------------------------------------------

Ringing of the output-current ammeter
=====================================

The startup bench on the schematic (tt, 64 to 16 uA) reported that I_INT
never settled after a range change. Its current alternated between 17.1 and
23.8 uA from one time point to the next, with a correct mean of 20.4 uA.

Cause
-----

The ammeter in IOUT sits between two capacitive nodes, and the trapezoidal
rule leaves an undamped alternation of the branch current there.

Fix
---

The bench runs with Gear integration. The alternation is then gone, and
I_INT settles within 1 % of its mean 8.2 us after the range change with the
first servo, and 5.9 us after it with the tracking tail (tt, 64 to 16 uA).
