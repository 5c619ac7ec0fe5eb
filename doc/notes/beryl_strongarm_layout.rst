.. ---------------------------------------------------------------------------
.. beryl_strongarm_layout.rst  floor plan of the drawn comparator
.. ---------------------------------------------------------------------------

======================
Comparator layout
======================

1 Floor plan
============

layout/beryl_strongarm.tcl draws the comparator in Magic with the kit's
device generator and writes build/layout/beryl_strongarm.gds (`make
layout`). Every device is a single finger without a guard ring, placed in
rows on a 3 um pitch. Each row has a tap strip of its own beside it (n-tap
in the well for the pfet rows, p-tap for the nfet rows), so every device
lies within 3 um of a tap. Pins leave each device on metal2 columns
into the channel above or below its row, where every net has a metal3
track, and metal4 trunks join a net's tracks in two channels.

The rows are listed below from the top. The core (TOP to XN) is
mirror-symmetric about the axis of the input pair, with the OB side the
mirror image of the OA side.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Row
     - Devices, left to right
   * - TOP
     - MCP, tail MT on the axis, dummy pfet
   * - IN1
     - dummy, M1a, M2a, dummy
   * - IN2
     - dummy, M2b, M1b, dummy
   * - XP
     - M3, M4
   * - XN
     - MCN, MR1, M5, MR3, MR4, M6, MR2, dummy nfet
   * - SRN
     - ML6, ML5, ML4, ML9, ML10, MB2, MB4
   * - SRP
     - ML3, ML2, ML1, ML7, ML8, MB1, MB3

The clock inverter's pfet sits beside the tail, and its nfet closes the
left end of the core's nfet row, with a dummy nfet at the mirrored place.
The SR latch and the output buffer take the two rows below the core, with
a channel of their own, and OA and OB reach them by two mirrored trunks.
ML1 and ML4, which load OA, sit at the mirrored places of ML7 and ML9,
which load OB. The core's pfet rows share one n-well on VDD and the latch's
pfet row has another. VDD runs on metal2 rails at both ends.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place
   * - V_INT, V_TH
     - metal4
     - the input trunks, left and right of the axis
   * - CLK_CMP
     - metal3
     - top channel, left edge
   * - RST_INT
     - metal3
     - latch channel, left edge
   * - DEC
     - metal3
     - latch channel, right edge
   * - VDD, VSS
     - metal1
     - tap strips, left end

2 Matching
==========

M1 and M2 (W = 4 um, L = 0.5 um) are each split into two halves of
W = 2 um, placed as a cross-quad in rows IN1 and IN2, so both devices have
their centroid on the axis. A dummy of the same size closes each end of
both rows, with every terminal on VDD. The schematic keeps M1 and M2 at
W = 4 um and nf = 1, because LVS merges the parallel halves and matches.

The comparator's offset follows any difference between the capacitance of
P and Q, or of OA and OB, at about 1 mV for each percent of the node's
capacitance (failure note: Comparator offset from the layout). The routing
therefore keeps the two nets of each pair in mirrored shapes.

- P and Q share one track in the channel above XN, on either side of the
  axis, and cross in the channel between IN1 and IN2, where each takes one
  of two adjacent tracks between VDD shield tracks.
- OA and OB take two adjacent tracks between VDD shields in the channel
  above XN, and share one track in the latch channel.
- Every metal2 column of such a pair runs on to the far one of the pair's
  two tracks, and every trunk starts from the near one, so only the metal3
  tracks themselves differ between the two nets.
- CLKB and CLK_CMP take the lowest tracks of their channel, have trunks at
  both sides of the axis, and run their tracks as far to the right as to
  the left.
- No latch wire runs in the core's channels.

The extracted wiring capacitance is listed below (`signoff run
signoff/beryl_strongarm.toml`, extracted layout, net totals of the
extraction's capacitors).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pair
     - First net
     - Second net
   * - P, Q
     - 8.352 fF
     - 8.336 fF
   * - OA, OB
     - 13.018 fF
     - 13.051 fF
   * - V_INT, V_TH
     - 5.529 fF
     - 5.423 fF

3 Checks
========

`signoff run signoff/beryl_strongarm.toml` ran DRC (KLayout and Magic),
LVS, capacitance-only extraction and the offset row at the five corners,
and ended SIGNOFF PASS. The script's own DRC count in Magic is 0. Its
figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - Area
     - 1 921 um2 (31.4 x 61.1 um)
     - extracted layout (lvs)
   * - Devices matched by LVS
     - 27, 7 ports
     - extracted layout (lvs)
   * - Wiring capacitance
     - 282.6 fF
     - extracted layout (pex)

The offset row reads the input-referred offset from benches/comparator.sp.
V_TH sits at 0.495 V (0.55 of a 0.9 V VREF) and the clock runs at 10 MHz.
Each step of a 16-step bisection of V_INT over +-20 mV runs three clocks
from a reset latch and reads DEC 95 ns after the last rising edge, so the
figure resolves to 0.61 uV. The limit of +-2 mV is the error budget's
allowance for comparator offset and delay in the level of V_INT at the
packet transfer. The design carries no mismatch in this row, so the figure
is the layout's systematic offset added to the schematic's own. The table
below gives both.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Extracted layout
     - Schematic
     - Layout's share
   * - tt
     - -0.350 mV
     - -0.006 mV
     - -0.344 mV
   * - ss_cold
     - -0.163 mV
     - -0.020 mV
     - -0.143 mV
   * - ff_hot
     - -0.051 mV
     - +0.731 mV
     - -0.782 mV
   * - sf_cold
     - -0.096 mV
     - +0.014 mV
     - -0.110 mV
   * - fs_hot
     - -0.634 mV
     - -0.305 mV
     - -0.329 mV

The extracted column comes from `signoff run signoff/beryl_strongarm.toml`
and the schematic column from `signoff sim signoff/beryl_strongarm.toml
comparator --corner CORNER --schematic`. The schematic's figure is not zero
because the SR latch loads OA and OB through NOR gates of three and two
inputs.

4 Simulation of the extraction
==============================

The extraction holds 35 devices against the schematic's 27: the second
half of M1 and of M2 and six dummies. The column benches simulate Magic's
netlist as it is (the layout key of beryl_strongarm in
signoff/beryl.toml), since merging so few devices would save nothing.

The conversion of 11 cells at tt in the 16 uA range (`signoff sim
signoff/beryl.toml convert --corner tt --at range64=0`, mirror core
extracted, every other block from its schematic) gives the same result
with the comparator's schematic and with its extraction, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Comparator
     - COUNT
     - Code
   * - Schematic
     - 74
     - 10.8 LSB
   * - Extracted layout
     - 74
     - 10.8 LSB
