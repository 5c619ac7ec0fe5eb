.. ---------------------------------------------------------------------------
.. startup_sf_cold.rst  mirror settling after power-up at sf_cold
.. ---------------------------------------------------------------------------

Mirror settling after power-up at sf_cold
=========================================

With IREF fed from the kit pfet source, the startup bench on the schematic
misses its 10 us at sf_cold when the supply ramps in the 16 uA range
(startup, sf_cold, range64 = 1). The integrator current settles within 1 %
10.9 us after the ramp and G 7.7 us after it. The first-cut replica gave
11.1 us in the same run. All other corners and ranges settle within 8.7 us.

Cause
-----

The replica is not the slow part. V_RWL settles 0.62 us after the ramp and
the pin current is steady from 2 us on. The integrator current then
overshoots to about 27.5 uA at 3 us and decays towards 19.2 uA with a time
constant of about 2.5 us, while VDD - G still creeps from 0.50 to 0.61 V
over the next 10 us. The settling is set by the well servo and the mirror
at the slow pfet corner.

Fix
---

Open. A faster replica start-up can take at most the 0.6 us that V_RWL
needs after the ramp, which is not enough. The settling of G after
power-up belongs to the well servo (see Well servo settling).
