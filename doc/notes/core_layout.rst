.. ---------------------------------------------------------------------------
.. core_layout.rst  floor plan of the drawn mirror core
.. ---------------------------------------------------------------------------

======================
Mirror core layout
======================

1 Floor plan
============

layout/beryl_mirror_core.tcl draws the core in Magic with the kit's device
generator and writes build/layout/beryl_mirror_core.gds (`make layout`).
Every unit of the schematic is two half units, each a top device over its
cascode device with its own mid node. The script reads the half unit's
finger count, finger width and both lengths from the half-unit sheet, and
names the rule values it draws with once at its top. It ends by counting
Magic's DRC errors in the full rule deck, which it prints to its log. The sixteen half units sit in a 4 x 4
grid that is point-symmetric about its centre, so the input units (I), the
centre output unit of both ranges (A) and the three 16 uA range units (B)
all have their centroid at the centre of the array. A sits on the two centre
diagonal places.

The grid is shown below, top row first.

== == == ==
I0 B0 B1 I1
I2 A0 B2 I3
I3 B2 A0 I2
I1 B1 B0 I0
== == == ==

Two dummy fingers close both ends of every device row, with all their
terminals on VDD. One n-well holds the whole array and is RBL. N-tap strips
run between every pair of device rows and along the top, so no diffusion is
more than 15 um from a tap. A metal3 plate over the array is RBL too, and the
four QFG capacitors sit on it above the units with their bottom plates in the
plate, so the input drains and the taps reach RBL through a via2 each.

Routing uses metal1 and metal2 under the plate. Each device has a source bar
and a drain bar on metal2 and two gate bars on metal1. Vertical channels
between the grid columns carry NA, NB, G and VDD, which join horizontal buses
below the array, and each half unit's mid node is joined in the channel on
its right. The capacitors' top plates meet on metal4 and come down to the G
bus beside the array.

The output cascodes MCA (24 fingers) and MCB (three parts of 24 fingers)
sit below the buses in n-wells of their own, tied to NA and NB by tap
strips. The cutoff pfet MR and the QRST switch MQ share a small n-well on VDD
at the right.

2 Checks
========

`signoff run signoff/beryl_mirror_core.toml` ran DRC (KLayout and Magic),
LVS, extraction, the core row and the planted layout fault, and ended
SIGNOFF PASS. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Core area
     - 35 082 um2
     - extracted layout (lvs)
   * - Ratio error at 20 uA a unit, 1:4 and 1:1 (core row)
     - 0.004 to 0.127 %, worst at fs_hot
     - extracted layout, five corners, no mismatch

The area is larger than the plan's 20 000 um2. The units' gate alone is
12 300 um2, and the channels, the tap strips, the dummies, the buses and the
cascode row below the array take the rest.

3 Simulation of the extraction
==============================

Magic extracts every finger as a device of its own, about 1 150 in all, and
a bench with them runs about eight times slower than with the schematic.
`make extract` therefore merges the parallel fingers of each device back
into one device with its summed width, junctions and nf
(tools/merge_fingers.py), and keeps every extracted capacitor. signoff then
simulates that netlist wherever the column uses the core. The zin run at tt
gives 818.28 Ohm with the merged netlist and 818.29 Ohm with Magic's.
