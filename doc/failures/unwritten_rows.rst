.. ---------------------------------------------------------------------------
.. unwritten_rows.rst  first conversions read a third of the code
.. ---------------------------------------------------------------------------

Conversion with unwritten rows
==============================

The first whole-column runs of the convert bench on the schematic read a
COUNT of 21 at tt, 16 uA range, where about 75 is expected.

Cause
-----

Two faults of the bench added up. The write lines were idle, so every cell
kept the state that the operating point gave it. The sequencer outputs leave
d_cosim low at the operating point, so QRST was open there and G was set only
by the leakage of the QRST switch and the cutoff pfet. The operating point
then put the bitline 0.6 V below VDD, with the well junction carrying the
bitline current, and the well servo needed far longer than SETTLE to recover.

Fix
---

Every row is written to 1 through WWL, WBL and WBLB before START. WWL is
asserted from the operating point on, because the operating point leaves
the latches at their metastable point whatever a nodeset asks for.
The d_cosim wrapper sends QRST and RST_INT inverted and a kit inverter in
the deck restores them, so the analog blocks start held in reset, as they
do after power-up. The product logic is unchanged.
