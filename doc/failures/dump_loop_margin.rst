.. ---------------------------------------------------------------------------
.. dump_loop_margin.rst  dump loop margin with the larger C_INT
.. ---------------------------------------------------------------------------

Dump loop margin with 81.6 pF
=============================

With C_INT grown from 20 to 81.6 pF and lifted to its high MIM corner, the
dump loop deck (dump_loop, tt, schematic, first-cut compensation) gave a
phase margin of 52.1 degrees at 4 uA and 67.3 degrees at 20 uA, against
60 degrees.

Cause
-----

C_INT hangs on DUMP through the reset switch, so the output pole of the
Miller amplifier, about gm_MS / C_INT, fell by more than four times while
the unity-gain frequency gm1 / C_C stayed where it was. At 4 uA the sink
carries only 12 uA and the pole is lowest.

Fix
---

The Miller capacitor went from 1.8 to 3.6 pF and R_Z from 40 to 80 kOhm,
which puts the lead zero 1 / (R_Z C_C) near 0.55 MHz, below the crossover.
The same deck then gave 84.3 degrees at 4 uA and tt, and 72.7 degrees at
ff_hot, the worst corner, with no added current.
