.. ---------------------------------------------------------------------------
.. model_parameters.rst  block benches for the column model's parameters
.. ---------------------------------------------------------------------------

Parameters of the column model
==============================

1 Benches
---------

The real-number model of the column takes its parameters from three short
block benches, run at the corner and range being judged. Each is a plain
ngspice deck that uses {vdd} and {range64}, saves only the nodes it reads,
and prints every figure as a ``name = number`` line in SI units. When a
measure that a figure needs fails, the deck prints an error, prints no
figure and leaves ngspice with exit status 1, which voids the run. The
benches are listed below with their CPU time for one run at tt.

=======  ===================  ===================================================  ========
Bench    Configuration        Blocks                                               CPU, tt
=======  ===================  ===================================================  ========
unit     benches/checks.toml  array and replica, IREF from the kit pfet source     3 s
mirror   benches/checks.toml  array, replica and mirror, kit buffers               12 s
packet   signoff/beryl.toml   back end, kit buffers, Norton source for the mirror  18 s
=======  ===================  ===================================================  ========

The mirror core is simulated from its extracted layout and every other
block from its schematic netlist, as signoff selects. The unit and mirror
benches share benches/array_bias.inc, which holds the IREF source, the
write port, the array and the replica. Every row is written to 1 through
the write port in the first 140 ns of the transient.

2 Unit current
--------------

A bench source holds RBL at VDD - V_F. Zero cells are read from 0.6 to
1.0 us, and every activation switches at 1 us. The replica takes about
3 us to settle to 1e-5 after that step, so the 16-cell current at
V_F = 0.18 V is read from 4.6 to 5.0 us. The bitline then steps to
V_F = 0.16, 0.20 and 0.16 V, 1 us a step, and each current is the average
of the last 0.4 us of its step. The bitline current through an ideal source
rings from one time point to the next, which the averages remove. The
figure at 0.16 V is the mean of its two readings, so the replica's
remaining drift cancels. The figures are defined below.

==============  =======================================================================
Figure          Definition
==============  =======================================================================
i_unit_a        (I_16 - I_0) / 16 at V_F = 0.18 V, the current of one active cell
i_standing_a    I_0 at V_F = 0.18 V, the four standing read ports
cell_gds_per_v  (I_16 at 0.16 V - I_16 at 0.20 V) / (0.04 V x I_16 at 0.18 V)
iref_pin_a      current into the IREF pin, through the kit source's vpin
==============  =======================================================================

3 Mirror
--------

The array's RBL and the mirror's RBL are joined by a 0 V source that
meters the bitline current I_bl. A bench source holds V_INT at 0.45 V
through a 0 V meter of the integrator current I_out. QRST reaches the
mirror through a kit buffer and follows the column's sequence: asserted
for 3.2 us with zero cells from the start, released, then asserted again
at 4 us with every activation switched 10 ns later and released at 7.2 us.
After the second release V_INT steps to 0.65 V and back with 50 ns edges,
and row 15 then switches off. Each reading is a 0.1 us average, taken as
listed below.

==========  =======================  ===========================
Time (us)   Event                    Reading (us)
==========  =======================  ===========================
3.2         release, 0 cells         3.7, I_bl and I_out
7.2         release, 16 cells        7.7, I_bl, I_out and V_RBL
7.9         V_INT to 0.65 V          8.8, I_out
8.9         V_INT back to 0.45 V     9.8, I_bl, I_out and V_RBL
9.9         row 15 off               10.4, I_bl and V_RBL
==========  =======================  ===========================

The output current settles for about 0.9 us after each V_INT step, so those
readings wait longer than the 0.5 us after a release or a cell step. With
1 ns edges on V_INT the meter's current rang by about 0.3 uA either way from
one time point to the next until the next breakpoint, the ringing of the
trapezoidal rule, which the 50 ns edges avoid. The figures are defined
below.

=============  ==========================================================================
Figure         Definition
=============  ==========================================================================
ratio_0        I_out / I_bl at 0 cells, V_INT = 0.45 V
ratio_16       I_out / I_bl at 16 cells, V_INT = 0.45 V
i_out_0_a      I_out at 0 cells, V_INT = 0.45 V
i_out_16_a     I_out at 16 cells, V_INT = 0.45 V
out_gds_per_v  (I_out at 0.65 V - I_out at 0.45 V) / (0.2 V x I_out at 0.45 V), 16 cells
r_in_ohm       change of V_RBL over the opposite change of I_bl when row 15 switches off
vf_release_v   VDD - V_RBL at the release of QRST, 16 cells
=============  ==========================================================================

I_out at 0.45 V in out_gds_per_v is the mean of the readings before and
after the step, so a slow drift of the floating gate cancels.

4 Integrator, packet and comparator
-----------------------------------

The back end is fed by a Norton source in place of the mirror, with VREF
at 0.9 V through 100 Ohm, and the clock, RST_INT and INTEGRATE reach it
through kit buffers. The Norton resistance is the mirror's at 20 uA and tt
(3.7 MOhm in the 16 uA range, 11.9 MOhm in the 64 uA range), which is the
only use of {range64}. Every charge below counts the current through the
source's meter, the resistor's share included. The deck runs at a reltol
of 1e-4, because at the default of 1e-3 the comparator decided 1 with
V_INT 5 mV below V_TH, which 1e-4 and 1e-5 do not repeat.

The sequence is listed below, with rising clock edges at 20 ns + k x 100 ns.

=========  ==========  ====================  ======================================
Clocks     Phase       Bench current         Measured
=========  ==========  ====================  ======================================
0 to 8     reset       4 uA, then 20 uA      release error from V_INT = 0.8 V
8 to 41    integrate   -20 uA for 1 us,      C_INT from 0.40 to 0.70 V, V_TH, V_RST
                       then +20 uA
41 to 55   packets     none                  one packet a clock, down to V_TH
55 to 95   trip        1 uA                  first decision of 1 after a 0
=========  ==========  ====================  ======================================

The reset runs twice from V_INT = 0.8 V, first in a short run at 4 uA and
then at 20 uA in the run that carries the other phases. These are the
least and the most that the column delivers at the release, (k + 4) x 1 uA
in both ranges.

C_INT is the charge through the meter between V_INT rising through 0.40 V
and through 0.70 V, divided by 0.3 V. INTEGRATE is low in that window, so
the comparator is not clocked and no packet can move, and the run is
voided if the top plate leaves VSS or DEC rises. V_TH and V_RST are the
taps' averages over the same window.

In the packet phase INTEGRATE is high with no bench current, and the
comparator moves one packet a clock from 0.76 to 0.82 V, depending on the
corner, until V_INT falls below V_TH. The charge of a clock is C_INT
times the fall of V_INT from 2 ns before one rising edge to 2 ns before the
next, plus the meter's charge over that interval. The top switch opens
just after the next edge, so the charge it injects (about 6 fC at tt) lands
in the following clock, and the first packet of the run, which receives
none, is left out. A clock without a decision must move less than 0.1 pC.
The packets that start at or below 0.62 V, three or four at every corner,
are fitted by least squares to Q = q_pk0_c + q_pk_slope_f x V_end, where
V_end is V_INT at the end of the transfer, and packet_pc is Q at
V_end = 0.45 V. The window covers the levels that a conversion reaches and
leaves out the bend that ss_cold shows above 0.6 V (section 7).

The trip level is the mean of V_INT at the two rising edges where the
decision first turns from 0 to 1 while V_INT rises. The bench current of
1 uA climbs about 1.2 mV a clock at tt, so the level is known within about
0.6 mV. The Norton resistor's current also lifts V_INT between packets, by
0.23 mV a clock in the 16 uA range, and a trip in the packet phase counts
as well.

5 Row and planted fault
-----------------------

The row packet_charge holds packet_pc within 2.05 to 2.95 pC at the five
corners in the 16 uA range. C_PK is sized for 74.4 counts of 11 cells at
tt, about 2.50 pC at 0.45 V, and the MIM corners move it by +12.5 % and
-12.0 % (2.81 and 2.20 pC). The limits leave 5 to 7 % beyond those corners,
and a packet 20 % off the centre (2.00 or 3.00 pC) falls outside them. The
back end never sees RANGE, so one range is enough. The bench gives the
figures below (``signoff sim signoff/beryl.toml packet --corner C --at
range64=0 -j 1``).

=========  ==========  ======
Corner     packet_pc   Row
=========  ==========  ======
tt         2.489 pC    met
ss_cold    2.773 pC    met
ff_hot     2.201 pC    met
sf_cold    2.470 pC    met
fs_hot     2.492 pC    met
=========  ==========  ======

The planted fault tests/faults/packet_reference_to_vdd.patch joins the
integrator's packet reference pin to VDD in place of VREF in the back end,
so C_PK is precharged to the supply. In a patched copy the same command
gives 3.041 pC at tt and 3.207 pC at ss_cold, both missed, and 2.851 pC at
ff_hot, met. The copy without the patch gives 2.489 pC at tt.

6 Figures
---------

Every figure below comes from one run of the benches at commit 7b79408,
with no mismatch samples, made with ``signoff sim benches/checks.toml
unit --corner C --at range64=R -j 1``, the same for mirror, and ``signoff
sim signoff/beryl.toml packet --corner C --at range64=R -j 1``. The columns
name the corner and the range.

==================  =======  ==========  ==========  ==========  ==========  ==========  ==========
Figure              Unit     tt, 16 uA   tt, 64 uA   ss_cold,    ss_cold,    ff_hot,     ff_hot,
                                                     16 uA       64 uA       16 uA       64 uA
==================  =======  ==========  ==========  ==========  ==========  ==========  ==========
i_unit_a            uA       0.9990      3.9939      0.9984      3.9901      0.9991      3.9918
i_standing_a        uA       3.9981      15.992      3.9957      15.978      3.9982      15.982
cell_gds_per_v      %/V      0.204       0.199       0.200       0.485       0.239       0.177
iref_pin_a          uA       15.984      15.976      15.974      15.961      15.985      15.973
ratio_0                      1.0063      0.25125     1.0017      0.25044     1.0109      0.25238
ratio_16                     1.0048      0.25108     0.97935     0.25018     1.0088      0.25229
i_out_0_a           uA       4.0232      4.0179      4.0026      4.0014      4.0420      4.0335
i_out_16_a          uA       20.079      20.060      19.557      19.968      20.158      20.145
out_gds_per_v       %/V      -1.35       -0.42       -9.57       -0.48       -0.48       -0.45
r_in_ohm            Ohm      2459        826         2307        751         2717        934
vf_release_v        V        0.1822      0.1851      0.1862      0.1906      0.1739      0.1766
c_int_f             pF       81.80       81.80       91.54       91.54       72.54       72.54
q_pk0_c             pC       1.6450      1.6449      2.4945      2.5034      1.4516      1.4509
q_pk_slope_f        pF       1.877       1.877       0.619       0.602       1.666       1.668
packet_pc           pC       2.4895      2.4894      2.7730      2.7742      2.2014      2.2013
v_th_v              V        0.49486     0.49486     0.49487     0.49487     0.49485     0.49485
v_rst_v             V        0.47236     0.47236     0.47238     0.47238     0.47235     0.47235
v_trip_v            V        0.49473     0.49519     0.49548     0.49358     0.49784     0.49653
release_error_v     mV       +0.8        +0.8        +88.9       +88.8       +2.8        +2.8
release_error_4u_v  mV       -1.7        -1.7        +77.1       +77.1       +7.4        +7.6
==================  =======  ==========  ==========  ==========  ==========  ==========  ==========

The packet figures of the two ranges differ only by where the trip and the
last packets fall, because the Norton resistance moves V_INT at a
different rate between packets.

7 Reading
---------

At every corner the unit current lies within 0.25 % of 1 uA and 4 uA, the
standing current is four units, and the IREF pin takes 15.96 to 15.99 uA.
The ratios lie within 1.1 % of 1 and 1/4, except at 16 cells in the
16 uA range at ss_cold. C_INT follows the MIM corner (81.8 pF at tt), the
taps sit at 0.5498 and 0.5248 of VREF, 22.5 mV apart, and the comparator
trips between 1.3 mV below and 3.0 mV above V_TH.

The 16 uA range at ss_cold loses 2.1 % of the output at 16 cells and
V_INT = 0.45 V, and a further 1.9 % at 0.65 V. There the three units that
join the output in that range reach OUT through the range switch. Their
node OUTB sits at 0.94 V with V_INT at 0.45 V, so the switch drops 0.49 V
at 1.1 V and 0 C, the cascode of those units is left in triode, and their
drains rise 51 mV above RBL. At tt OUTB stays within 38 mV of V_INT at
0.45 V but 0.26 V above it at 0.65 V, which gives -1.35 %/V. The
output_window row judges the 64 uA range only, where the figure is -0.42
to -0.48 %/V.

The input resistance of 2.3 to 2.7 kOhm in the 16 uA range is that of a
20 uA bitline with one 1 uA step, and the row input_impedance judges the
64 uA range, where the bench gives 751 to 934 Ohm.

At ss_cold the reset leaves C_INT 77 to 89 mV above V_RST after 8 clocks
from 0.8 V. The reset switch has little overdrive at 1.1 V and 0 C, and
V_INT falls through it at only 0.2 to 0.5 V/us. The column ends a
conversion near V_TH, far below 0.8 V, and the convert bench reads -1.0 mV
at ss_cold in the 16 uA range (failure note C_INT reset switch at ss_cold,
section Fix), so the figure bounds the error from the highest start and is
not the column's usual state.

At ss_cold the top plate is still 35 to 55 mV short of V_INT when its
switch opens, and the packet charge bends. Its slope against V_end is
about 0.6 pF from 0.49 to 0.59 V and about 3.5 pF above 0.68 V. A line
through every packet up to 0.78 V gives 2.676 pC at 0.45 V, 3.5 % under the
fit over the lower levels, which is why the fit stops at 0.62 V. At tt and
ff_hot the packets lie within 0.4 fC of a straight line over the whole
window.
