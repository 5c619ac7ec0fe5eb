.. ---------------------------------------------------------------------------
.. packet_phases.rst  packet lost at sf_cold
.. ---------------------------------------------------------------------------

Packet phases at the slow corners
=================================

At sf_cold (1.1 V, 0 C) the convert runs of the schematic read a COUNT of
126 in both ranges, and V_INT climbed to 1.08 V. At tt the same deck read 74
and 76.

Cause
-----

The bottom-plate phases came from a chain of five long delay gates. At
1.1 V and 0 C the chain takes most of the 50 ns low half of the clock, so
the bottom plate fell only after the top plate had left V_INT, and no
charge reached C_INT. Short delay gates alone fixed the count, but then the
bottom plate was let go while the top plate was still on its way to VSS,
and it followed the top plate to 0.35 V below VSS at tt.

Fix
---

The chain is one short, three medium and one short delay gate. The top
plate's return switch and the bottom plate's hold switch are both stronger,
so the top plate is back at VSS before the bottom plate is released.
