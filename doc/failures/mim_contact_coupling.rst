.. ---------------------------------------------------------------------------
.. mim_contact_coupling.rst  extracted coupling through the MIM top plates
.. ---------------------------------------------------------------------------

Extracted coupling through the MIM top plates
=============================================

The first extraction of the drawn integrator (`signoff extract
signoff/beryl_integrator.toml beryl_integrator`) carried 3.90 pF from V_INT
to VSS and 100 fF from TOP to BOTTOM besides the MIM devices, 4.8 % of
C_INT and 5.4 % of C_PK. In the column C_PK would have grown by that much,
which is about 4 counts at 11 cells.

Cause
-----

The kit's Magic technology keeps the MIM layers outside its plane order,
so metal4 over a capacitor is extracted as area and fringe coupling to the
metal3 plate below, although the top plate lies between them. The
generator's default top plate contact covers the whole unit with metal4,
which gave about 44 fF a unit, and the metal4 straps that joined the units
crossed the plates too.

Fix
---

Each unit is drawn with one column of top plate contacts (ccov 1), and the
metal4 straps that join the top plates run only in the gaps between units.
The same extraction then gave 0.52 pF from V_INT to VSS and 16.6 fF from
TOP to BOTTOM, 0.64 % and 0.9 %. The remainder is mostly the fringe of the
contact column and the wiring of TOP, and it stays in the netlist that the
column simulates. Every unit of C_INT and C_PK carries the same share, so
the ratio of the two moves far less than either value.
