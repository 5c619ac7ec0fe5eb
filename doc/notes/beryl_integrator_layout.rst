.. ---------------------------------------------------------------------------
.. beryl_integrator_layout.rst  floor plan of the drawn integrator
.. ---------------------------------------------------------------------------

=================
Integrator layout
=================

1 Floor plan
============

layout/beryl_integrator.tcl draws the integrator in Magic with the kit's
device generator and writes build/layout/beryl_integrator.gds (`make
layout`). C_INT and C_PK are one array of a single unit capacitor,
cap_mim_m3_1 of 21.26 x 21.26 um. The core of the array is 7 rows of 13
units, and a ring of dummy units surrounds it, with both plates of every
dummy on VSS. C_PK's two units sit in the middle row, three columns either
side of the centre, so they are point-symmetric about it and share their
centroid with C_INT. The map is shown below, top row first (D dummy, I
C_INT, P C_PK).

.. code-block:: text

   D D D D D D D D D D D D D D D
   D I I I I I I I I I I I I I D
   D I I I I I I I I I I I I I D
   D I I I I I I I I I I I I I D
   D I I I P I I I I I P I I I D
   D I I I I I I I I I I I I I D
   D I I I I I I I I I I I I I D
   D I I I I I I I I I I I I I D
   D D D D D D D D D D D D D D D

The bottom plates of C_INT and of the dummies are joined on metal3 across
the gaps, and VSS reaches them from the block on a metal3 line. The top
plates of C_INT join down each column on metal4 in the gaps between units,
and two metal5 straps, above and below the middle row, join the columns.
V_INT leaves the lower strap at the array's left edge. A 10 um channel
below the middle row carries TOP and BOTTOM on metal5, 7.2 um apart, from
the two C_PK units to the block, where they land level with their tracks.
Each top plate has one column of contacts, for the reason given in the
failure note on the MIM top plates.

The transistors sit left of the array in two rows, the pfets in one n-well
above a channel of 27 metal2 tracks and the nfets below it, each row with
its tap strip. The switches on V_INT, TOP and BOTTOM are placed next to the
array, so those tracks are short, and the dump loop amplifier and its bias
further left. Every device terminal reaches its track on a vertical wire,
metal3 from above and metal4 from below. The Miller capacitor is two
30 x 30 um units (the generator draws no larger side) at the far left, and
the lead-zero resistor RZ stands upright between it and the block. Every port
is labelled on its metal2 track.

2 Sheet
=======

The sheet follows the drawing. C_INT is the bus instance CINT[88:0] and
C_PK is CPK[1:0], both of the array unit, and CC is CC[1:0] of 30 x 30 um,
so every unit has its own mismatch draw. The unit is half of the former
C_PK, trimmed so that two units and 89 units stay within 0.5 % of the
former C_PK and C_INT at tt. The values below follow the kit's model of
cap_mim_m3_1 at its three MIM corners.

=============  ==================  ==================  =================
MIM corner     C_INT, 89 units     C_PK, 2 units       Ratio
=============  ==================  ==================  =================
typical (tt)   81.70 pF (+0.13 %)  1.836 pF (-0.11 %)  44.50
high           91.79 pF (+0.51 %)  2.063 pF (+0.10 %)  44.50
low            71.89 pF (-0.41 %)  1.616 pF (-0.41 %)  44.50
=============  ==================  ==================  =================

The brackets give the change from the 20 units of 45 x 45 um and the one
C_PK of 30.15 x 30.15 um that the sheet held before. CC went from one
unit of 42.5 x 42.5 um (3.641 pF) to two of 30 x 30 um (3.640 pF). Because
both capacitors are made of one unit, their ratio is 44.5 at every corner,
and the start offset C_INT (V_TH - V_RST) / Q_PK no longer moves with the
MIM corner through the perimeter term.

3 Checks
========

`signoff run signoff/beryl_integrator.toml` ran DRC (KLayout and Magic),
LVS, extraction, the ratio row and the planted layout fault, and ended
SIGNOFF PASS. The ratio row runs benches/capratio.sp on the block alone. It
holds the block in the packet's precharge state (TOP on VSS, BOTTOM on
VREF, the switches on V_INT open, V_INT at 0.45 V) with every port on an
ideal source, reads C_PK as the capacitance from BOTTOM into TOP and C_INT
as the capacitance from V_INT into VSS at 100 kHz, and prints those levels
with the figures. The limit comes from the error budget: the start offset
is 0.72 count, and its 0.002-count share allows 0.28 % on the ratio.

The figures of that run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Area
     - 120 808 um2
     - extracted layout (lvs)
   * - Wiring capacitance
     - 1 212 fF
     - extracted layout (pex)
   * - DRC errors, KLayout and Magic
     - 0 and 0
     - layout (drc)
   * - C_PK to C_INT error, five corners
     - +0.09 to +0.16 %, worst at ff_hot
     - extracted layout (pk_ratio)
   * - C_PK to C_INT error, five corners
     - -0.10 to -0.15 %
     - schematic (capratio with --schematic)

On the schematic the error is the switches' junctions from V_INT to VSS. The
extraction adds V_INT's wiring and the metal4 of the contact columns to
C_INT, and slightly more to C_PK, whose units also carry TOP's wiring.

The planted fault tests/faults/packet_unit_on_vint.patch types one C_PK
unit of the map as a C_INT unit. LVS finds it, and the clean layout
passes.

The array is 365 x 216 um. Its 91 working units cover 41 100 um2, and the
dummy ring and the gaps the rest. The transistors, CC and RZ take 187 x
87 um beside it, and the empty area above and below them makes up most of
the remainder of the block's bounding box. The transistors sit level with
the array's channel, so TOP and BOTTOM run straight to their switches.
Below the array the block would save some 10 to 20 % of the area, but both
lines would then run down the array's side as well.

4 Simulation of the extraction
==============================

Magic extracts 215 transistor fingers, 137 MIM units (44 of them dummies
with both plates on VSS), RZ and 125 wiring capacitors. `make extract`
merges the fingers of each transistor back into one device with
tools/merge_fingers.py, as for the mirror core, and drops the dummies,
which leaves the sheet's 20 transistors, 93 MIM units and RZ with the
wiring capacitors. signoff simulates that netlist wherever the column uses
the integrator. The packet deck gives the same packet charge and C_INT
with and without the dummies in the netlist. The block's own wire loads
(V_INT, TOP, BOTTOM and DUMP) are gone from beryl_backend and from the
stability and dump loop benches, whose high-corner C_INT term now counts
89 units of 21.26 um.

5 Column figures
================

The packet deck and one conversion were run at tt in the 16 uA range
before the change (commit e7cd39d, every block but the core from its
schematic, with the wire load estimates) and after it (the integrator and
the core extracted). The table lists their figures.

=====================  ===============  ====================
Figure                 Before           After
=====================  ===============  ====================
Packet charge          2.490 pC         2.519 pC (+1.16 %)
C_INT (packet deck)    82.01 pF         82.62 pF (+0.74 %)
COUNT                  74               73
Code                   10.8 LSB         10.6 LSB
Model's code           10.8 LSB         10.8 LSB
Release error          +0.78 mV         +0.86 mV
V_INT peak             0.522 V          0.522 V
Plate forward bias     0.198 V          0.242 V
=====================  ===============  ====================

The commands were `signoff sim signoff/beryl.toml packet --corner tt -j 1`
and `signoff sim signoff/beryl.toml convert --corner tt --at range64=0 -j
1`. The code fell by one count, 0.2 LSB, because the packet grew by
1.16 %, which takes 0.86 count off the design centre of 74.4. C_PK's two
units are 0.1 % smaller than the one unit before. The growth comes from
the extracted wiring of TOP and BOTTOM: 16.6 fF from TOP to BOTTOM, which
the packet charges across VREF + V_A as it does C_PK (0.9 %), 36 fF from
TOP to VSS and V_INT, charged to V_A, in place of the 20 fF estimate
(0.3 %), and 4.5 fF from BOTTOM to V_INT, which carries BOTTOM's fall onto
V_INT (0.2 %). COUNT 73 is the lowest count inside main_tt (10.5 to
11.5 LSB at tt). BOTTOM also dips 44 mV further below VSS than before. Its
extracted load is 51 fF against the 60 fF estimate, and the cause was not
traced further.

The stability bench on the same netlists (`signoff sim signoff/beryl.toml
stability --corner tt --at range64=0 -j 1`) gave the dump loop 74.7 degrees
at 4 uA and 79.8 degrees at 20 uA, with the bench's worst loop at 66.6
degrees (the cascode bias). The last figures in the design note on the
integrator's sizing, from the schematic on commit 9d4d7de, were 76.3 and
81.8 degrees.
