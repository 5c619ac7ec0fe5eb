.. ---------------------------------------------------------------------------
.. comparator_layout_offset.rst  comparator offset from unequal wiring
.. ---------------------------------------------------------------------------

Comparator offset from the layout
=================================

The comparator row (`signoff sim signoff/beryl_strongarm.toml comparator
--corner tt`) gave -6.4 uV on the schematic and -3.69 mV on the first
extracted layout. Later floor plans read +1.54 mV, an offset beyond
+-20 mV, and -2.86 mV, against a limit of +-2 mV.

Cause
-----

A StrongARM decides on the race between P and Q, and then between OA and
OB, so a difference in their capacitance acts as an input offset of about
1 mV for each percent, or 0.1 fF on P and Q. The first layouts routed the
SR latch and the clock through the same channel as P, Q, OA and OB, and
each net of a pair met different neighbours.

- In the first layout the CLKB and CLK_CMP trunks ran on the left only and
  crossed the tracks of P and OA, so P took 0.4 fF more from CLKB than Q
  did, and was pulled down at each evaluation.
- With the clock mirrored but the latch's columns and tracks still beside
  the core's, P and Q took different shares of RST_INT, QL and QB, and
  differed by 0.15 fF in all.
- With the latch moved out of the core's channel, OB's track lay next to
  CLKB's and OA's one track further, a difference of 1.27 fF.
- With shields beside each pair, the columns and trunks of the net on the
  nearer track of a pair were 0.8 um shorter than its twin's, which left
  P 0.19 fF above Q.

Fix
---

The SR latch and the buffer moved to rows and a channel of their own
below the core. Each pair shares a track where its two halves lie on
either side of the axis, and elsewhere takes two adjacent tracks between
VDD shields. Every column and trunk of a pair runs over both of the pair's
tracks, and the clock tracks and trunks are mirrored about the axis. P and
Q then differ by 0.016 fF and OA and OB by 0.033 fF, and the row reads
-0.05 to -0.63 mV over the five corners (`signoff run
signoff/beryl_strongarm.toml`, extracted layout).
