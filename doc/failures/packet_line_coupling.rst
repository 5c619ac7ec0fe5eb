.. ---------------------------------------------------------------------------
.. packet_line_coupling.rst  TOP to BOTTOM coupling of the packet lines
.. ---------------------------------------------------------------------------

Coupling of the packet lines
============================

In the first drawn integrator TOP and BOTTOM ran to the block on parallel
metal5 lines 2.0 um apart across the array's middle channel, and on tracks
four apart in the transistor block. With the top plate contacts then
covering a fifth of each unit, the ratio bench (`signoff sim
signoff/beryl_integrator.toml capratio --corner tt`, extracted layout, C_INT
then read as the whole V_INT load) gave a C_PK to C_INT error of +0.40 %,
against the 0.28 % of the row.

Cause
-----

TOP to BOTTOM coupling adds to the packet as C_PK does, charged across
VREF + V_A, while the units of C_INT have no such wiring. The extraction
held 40 fF from TOP to BOTTOM, of which the two units' contacts gave about
25 fF and the parallel lines and tracks the rest.

Fix
---

TOP and BOTTOM are now eight tracks (7.2 um) apart, and the channel is
10 um high, so their metal5 lines keep 5.6 um between them and stay clear
of the units' plates. The extracted coupling fell to 30 fF and the same
run gave -0.15 %. With the contact column of
the failure note on the MIM top plates and C_INT read from V_INT into VSS,
the row now reads +0.13 % at tt.
