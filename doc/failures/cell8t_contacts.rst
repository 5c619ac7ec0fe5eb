.. ---------------------------------------------------------------------------
.. cell8t_contacts.rst  contact spacing in the first 8T cell drawing
.. ---------------------------------------------------------------------------

Contact spacing in the 8T cell
==============================

The first drawings of layout/beryl_cell8t.tcl left 26 and then 30 errors in
Magic's full rules. Three causes remained once the stray metal1 and li pads
had been sized.

Cause
-----

The gate contacts of the pfets were placed 0.19 um from their diffusion,
the spacing that holds for an nfet. A poly contact needs 0.235 um to p+
diffusion (licon.9 with psdm.5a), so both pfets and the substrate tap, which
sat 0.21 um from the gate contacts of MN1 and MN2, were in error. The pfets
had also been placed from the generator's box as if the well enclosed the
poly end by nothing, while the generator draws the well 0.18 um beyond the
poly end, so the pfets sat 0.13 um high.

The latch devices stood 1.0 um apart with a li riser between them, which
left 0.11 um from the riser to each drain strip. Both are one net, but the
notch breaks the li spacing rule (li.c2).

Fix
---

The pfets' gate contacts sit 0.32 um below their diffusion, the substrate
tap is 0.29 um wide across the gates, the pfets are placed from the poly end
and the well, and devices with a riser between them stand 1.15 um apart.
The script then reports no error, and `signoff run signoff/beryl_cell8t.toml`
passes DRC in Magic and in the KLayout deck.
