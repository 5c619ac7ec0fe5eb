.. ---------------------------------------------------------------------------
.. beryl_cell8t_layout.rst  floor plan and checks of the drawn 8T cell
.. ---------------------------------------------------------------------------

==============
8T cell layout
==============

1 Floor plan
============

layout/beryl_cell8t.tcl draws the cell in Magic with the kit's device
generator and writes build/layout/beryl_cell8t.gds (`make layout`). The
cell is 15.755 um wide and 3.1 um high, and it abuts its neighbours in a
column at a pitch of 3.1 um. Every device is one finger with its gate
vertical, and all eight stand in one row. From the left come the access
device MA1, the pull-downs MN1 and MN2, the access device MA2, the pull-ups
MP2 and MP1 in an n-well strip, the switch MR1 and the current device MR2,
whose 6.5 um gate lies along the cell. The well strip spans the full pitch,
so the wells of a column merge into one.

The read port keeps the schematic's sizes (MR1 lvt 2/0.15, MR2 2/6.5), the
same as the replica's ports and the standing ports. MR2 is not folded.
The model takes the width of each finger, so two fingers of 1 um would not
copy the replica's single 2 um finger, and the unit current would move.
MR2's 2 um width sets the pitch. The latch needs no matching beyond equal
sizes, since the cell is read only through MR1.

The supplies and bitlines run up the cell on metal2 and the word lines
across it on metal1, at the positions below (x from the left edge, y from
the bottom edge). Every port is labelled on its metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - Port
     - Layer
     - Position
     - Connects
   * - WBL
     - metal2
     - x = 0.38 um
     - MA1 source
   * - VSS
     - metal2
     - x = 2.325 um
     - substrate tap, MN1, MN2 and MR2 sources
   * - WBLB
     - metal2
     - x = 4.27 um
     - MA2 source
   * - VDD
     - metal2
     - x = 5.52 um
     - n-well tap, MP1 and MP2 sources
   * - RBL
     - metal2
     - x = 7.34 um
     - MR1 drain
   * - WWL
     - metal1
     - y = 2.45 um
     - MA1 and MA2 gates
   * - RWL
     - metal1
     - y = 2.85 um
     - MR2 gate, contacted along its top

Rails are 0.3 um wide and tracks 0.26 um. Q, QB and a VSS track run on
metal1 below the device row, and li joins each drain to its track through
a riser between two devices. The gates of the latch and of MR1 are
contacted below their diffusion, those of MA1, MA2 and MR2 above it. The
substrate tap sits between MN1 and MN2 under the VSS track, and the n-well
tap above the pfets.

2 Checks
========

`signoff run signoff/beryl_cell8t.toml` on commit 91f2c9d ran DRC (Magic's
full rules and the kit's KLayout deck), LVS, extraction and the cell's row.
Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - DRC, Magic and KLayout
     - no violation
     - layout
   * - LVS
     - 8 devices and 7 ports match
     - extracted layout
   * - Cell area
     - 48.84 um2
     - extracted layout (lvs)
   * - Wiring capacitance
     - 13.3 fF
     - extracted layout (pex)

A column of three abutted cells, placed from the same GDS in a scratch run
on commit 11298dd, gave no error in Magic's full rules and none in the
kit's KLayout deck with its front-end, back-end and grid checks.

3 Read current
==============

The cell8t bench writes a 0 and then a 1 through WWL, WBL and WBLB and
holds RBL at V_F = 0.18 V below VDD. One replica read port, with the
replica's own devices and its drain also at V_F below VDD, sinks exactly
IREF/16 through an ideal loop that integrates its current error on 1 pF,
and that loop's output is V_RWL, which drives the cell's RWL. The row
cell_unit_current holds the cell's current against IREF/16 to the plan's
systematic budget of the unit current, 0.5 %, so it reads the drawn cell
alone. The readings are averaged over 5.5 to 6 us and agree with those of
4.5 to 5 us.

The figures below come from `signoff run signoff/beryl_cell8t.toml`, with
the extracted cell. The drawn read port has the replica port's sizes, and
its wiring adds capacitance only, so at a settled read the cell's current
equals the port's to the solver's precision. The row guards the drawn
port's devices and connections, which a wrong length or a missing contact
would move.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_RWL
     - Cell current
     - Error
   * - tt
     - 0.704 V
     - 1.000 uA
     - 0.000 %
   * - ss_cold
     - 0.734 V
     - 1.000 uA
     - 0.000 %
   * - ff_hot
     - 0.668 V
     - 1.000 uA
     - 0.000 %
   * - sf_cold
     - 0.685 V
     - 1.000 uA
     - 0.000 %
   * - fs_hot
     - 0.718 V
     - 1.000 uA
     - 0.000 %

A first version of the bench drove RWL from the replica's schematic, fed
an ideal 16 uA. It read +0.046 to +0.052 % over the corners, the replica's
own offset from its unit, but the replica is not drawn, so the row then
ran partly on a schematic and the configuration could not be signed off.

4 Simulation of the extraction
==============================

Magic extracts the eight devices of the schematic, one finger each, so the
netlist needs no merge, and signoff simulates it as extracted wherever the
column uses the cell (the layout key in signoff/beryl.toml). Of the 13.3 fF
of wiring, about 0.9 fF sits on RBL and 5 fF on RWL, of which 2.1 fF couples
to WWL along the two word-line tracks.

The cells' share of RBL, WBL and WBLB is therefore no longer estimated in
cells/spice/beryl_array.sp. The wires outside the cells stay estimates at
0.15 fF/um of metal until the array is drawn, as listed below.

.. list-table::
   :header-rows: 1

   * - Wire
     - Before (6 um pitch)
     - Now (3.1 um pitch)
     - Basis now
   * - RBL
     - 40 fF
     - 17 fF
     - past the four standing ports (12 um) and 100 um to the mirror
   * - VRWL
     - 40 fF
     - 32 fF
     - along the 16 drivers and the standing ports (62 um) and 150 um from the replica
   * - WBL, WBLB
     - 25 fF each
     - 7.5 fF each
     - 50 um to the pins

5 Conversion
============

One convert run at tt in the 16 uA range (11 cells after 16 in the 64 uA
range) was made before and after the change, through `signoff sim
signoff/beryl.toml convert --corner tt --at range64=0`, with the figures
below. The unit current is the one that convert's block deck reads from the
array and the replica.

.. list-table::
   :header-rows: 1

   * - Cell netlist and wire loads
     - COUNT
     - Code
     - V_F at release
     - Unit current
   * - schematic, 6 um estimates (commit e7cd39d)
     - 74
     - 10.8 LSB
     - 0.1536 to 0.1540 V
     - 0.99899 uA
   * - extracted, 3.1 um estimates (commit 91f2c9d)
     - 74
     - 10.8 LSB
     - 0.1536 to 0.1540 V
     - 0.99950 uA
