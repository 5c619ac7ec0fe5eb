.. ---------------------------------------------------------------------------
.. datasheet.rst  beryl-mac compute-in-memory column datasheet
.. ---------------------------------------------------------------------------

==================================================
beryl-mac current-mode compute-in-memory column
==================================================

1 Description
=============

beryl-mac is a compute-in-memory column for SKY130. It stores 16 1-bit
weights in 8T cells, takes 16 1-bit activations, and converts the number of
rows whose weight and activation are both 1 into an 8-bit count over 128
clocks at 10 MHz. Each such row sinks one unit current from the read
bitline. The bitline is the n-well of a bulk-driven quasi-floating-gate PMOS
mirror, whose gate G is set by a well servo before each conversion and then
floats on its coupling capacitors. The mirror copies the bitline current,
with a ratio of 1 or 1/4, onto an integrator capacitor. A StrongARM
comparator and a switched-capacitor packet close a first-order incremental
loop, and the sequencer counts the packets.

With k active rows and the four standing read ports, the integrator current
is (k + 4) x 1 uA in both ranges. COUNT is nominally 5 (k + 4), and the code
in LSB, where 1 LSB is one cell's current, is

   code = COUNT / 5 - 4

2 Pins
======

The IP is the cell beryl_mac, in three views with one pin order: SPICE
(cells/spice/beryl_mac.sp), an xschem symbol (cells/xschem/beryl_mac.sym)
and a Verilog view (rtl/beryl_mac.sv) whose analog column the real-number
model fills in simulation. Its symbol is shown below.

.. figure:: img/beryl_mac_symbol.png

   The beryl_mac symbol, with the direction of each pin.

The pins are listed below in that order. Every digital input is taken by
the sequencer and reaches the analog blocks through a kit buffer. The
outputs leave the sequencer directly.

==========  =========  =====  ==================================================
Pin         Direction  Width  Function
==========  =========  =====  ==================================================
VDD, VSS    supply     1      1.1 to 1.3 V
IREF        current    1      16 uA reference, sunk by the replica bias
VREF        reference  1      0.9 V packet reference, from a source of 100 Ohm
RANGE       in         1      0 selects the 16 uA range, 1 the 64 uA range
ACT         in         16     activations, taken at START
WWL         in         16     write wordlines
WBL, WBLB   in         1      write bitlines
CLK         in         1      10 MHz conversion clock
RST_N       in         1      asynchronous reset, low active
START       in         1      starts a conversion from IDLE or at DONE
COUNT       out        8      decisions of 1 in the last conversion
DONE        out        1      COUNT valid, one clock
OVERFLOW    out        1      COUNT clipped (127 or 128), with DONE
==========  =========  =====  ==================================================

The IREF pin is held near VDD - V_F while the replica regulates. Its
compliance over the five corners and both ranges is given below (design
note: IREF pin compliance). Full scale is referred to the current that
enters the pin.

===================================================  ===================================
Quantity                                             Value
===================================================  ===================================
Pin voltage in regulation                            0.155 to 0.180 V below VDD
Pin voltage over which full scale holds              0.72 V to VDD - 0.01 V
Source output resistance for which full scale holds  at least 10 kOhm
Start-up                                             from any source that delivers the
                                                     current at or below VDD
===================================================  ===================================

3 Operating conditions
======================

Every figure of section 5 holds over the conditions below, which the five
corners of the sign-off span.

=================  ==================================================
Condition          Range
=================  ==================================================
Supply             1.1 to 1.3 V
Temperature        0 to 70 C
IREF               16 uA
VREF               0.9 V
CLK                10 MHz, 50 % duty cycle
=================  ==================================================

The corners are listed below. The slow and fast corners carry the
resistors and capacitors at their high and low ends.

=========  =======  ======  ===========  ===========
Corner     Process  Supply  Temperature  R and C
=========  =======  ======  ===========  ===========
tt         tt       1.2 V   27 C         typical
ss_cold    ss       1.1 V   0 C          high
ff_hot     ff       1.3 V   70 C         low
sf_cold    sf       1.1 V   0 C          typical
fs_hot     fs       1.1 V   70 C         typical
=========  =======  ======  ===========  ===========

4 Conversion
============

A conversion runs the states below on the rising edge of CLK. RANGE and ACT
are taken on the edge that takes START and are held until the next START.
A START seen in the LATCH clock begins the next conversion on the edge that
ends DONE, so conversions can run back to back.

=========  ===========  =====================================================
State      Clocks       Action
=========  ===========  =====================================================
IDLE       until START  well servo drives G, C_INT held at V_RST
SETTLE     8            new RANGE and ACT applied, servo and reset held
INTEGRATE  128          G floats, the mirror current charges C_INT, one
                        comparator decision a clock, a packet for each 1
LATCH      1            COUNT and OVERFLOW updated, DONE high
=========  ===========  =====================================================

RST_N returns the column to IDLE at any time. C_INT is released 22.5 mV
below the comparator threshold, so the first decision is 0 and 127 is the
top of the range, which OVERFLOW flags.

5 Characteristics
=================

The tables below give every row of the sign-off configurations. Each row
names the conditions its runs spanned, the source of its figures, its
lowest and highest value with the corner, range and sample where each fell,
its mean at tt, its limit and its status. A transistor figure comes from
the leaf cells' schematics with junction areas, except for the blocks that
the source names as extracted, which are simulated from their drawn layout
(capacitance only), and the wires between blocks stay estimated loads. The
other sources are the real-number model with parameters from block runs at
the same corner, the sequencer's RTL in Icarus, and the routed sequencer
from the stock OpenROAD flow. An open row is listed with its best figure
and its recorded attempts in signoff/pending, and its status gives the
reason in one line. Stretch rows gate nothing.

The stability row holds four loops, all in IDLE with QRST and RST_INT
asserted: the well servo, the V_RWL servo, the dump loop with C_INT on DUMP
and the outer loop of the cascode bias buffer. In INTEGRATE, with C_INT
switched away, the dump loop has less than 60 degrees of phase margin and
rings before it settles, and the buffer's two follower loops have less than
60 degrees. All of these loops are stable. The stability bench does not open
them, so the row gives no figure for them.

.. include:: datasheet_tables.rst

6 Model records
===============

The model carries the records that are too long for transistors. At each
corner the block decks give its parameters, the memory after the four
largest steps from the fullscale deck among them, and it converts 0 to 16 cells
back to back in both ranges and 10 000 random weight and activation
patterns a range. The trimmed error scales each code by the line through
the 0 and 16 cell codes of its corner before the exact dot product is taken
off, which removes the untrimmed gain.

.. include:: model_records_tables.rst

7 Curves
========

The plots below come from the sign-off run named in section 5, except the
model's plots, which come from the model records of section 6.

.. figure:: img/mirror_sweep.png

   Mirrored current and its INL against active cells, both ranges, every
   corner (sweep bench, transistors).

.. figure:: img/model_codes.png

   Model code against active cells at the parameters of each corner
   (model records).

.. figure:: img/model_error.png

   Trimmed code error of 10 000 random conversions a range (model records).

.. figure:: img/conversion_vint.png

   V_INT through the convert bench's two conversions at tt (transistors).

.. figure:: img/loop_gains.png

   Loop gains of the well servo, the V_RWL servo and the dump loop in IDLE
   at tt, zero cells (stability bench, transistors). The loops of INTEGRATE
   are not shown.

8 Layout
========

The drawn blocks are shown below, each from the GDS that its Magic script
writes. Their areas and wiring capacitances are in the rows of section 5.

.. figure:: img/beryl_mirror_core.png

   The drawn mirror core: half units in a point-symmetric 4 x 4 grid with
   dummies, the QFG capacitors above and the output cascodes below.

.. figure:: img/beryl_integrator.png

   The drawn integrator: C_INT and C_PK in one common-centroid array of
   21.26 um MIM units with a ring of dummies, C_PK's two units point-symmetric
   about the centre, and the switches and the dump loop on the left.

.. figure:: img/beryl_strongarm.png

   The drawn comparator: mirror-symmetric about its input pair, which is a
   cross-quad with dummies, and the SR latch and output buffer below.

.. figure:: img/beryl_cell8t.png

   The drawn 8T cell at a 3.1 um pitch: the latch, the access devices and
   the read port in one row, with the column's lines on metal2.
