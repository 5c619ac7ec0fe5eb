.. ---------------------------------------------------------------------------
.. integrator_sizing.rst  hand sizing of C_INT, C_PK and the dump loop
.. ---------------------------------------------------------------------------

Integrator hand sizing
======================

1 Packet growth and C_INT
-------------------------

Each packet removes C_PK (VREF + V_A) from C_INT, where V_A is V_INT at the
end of the transfer. V_A sits near V_TH - Q_PK / C_INT plus the ramp that
C_INT has taken since the comparator saw V_TH: on average half a clock
ramp of excess at the decision and about 0.6 of a ramp up to the transfer
in the low half of the clock. The ramp is I_INT T / C_INT, so from 4 to
20 uA the mean V_A rises by about 1.1 x 16 uA x 100 ns / C_INT, and the
packet by that over VREF + V_A (about 1.38 V).

A packet that grows linearly by g from 0 to 16 cells bends the code, and
the 8-cell code falls 4 g LSB below the line through the end codes.

The estimates below use this hand model and a clock-by-clock loop model of
the same charge balance. The review's loop model found 9.5 % growth for
the first cut at 20 pF, more than the hand model, so that figure scaled by
20 pF / C_INT is given as well.

=================  ==========  =============  ===============  ============
C_INT              Hand model  Loop model     First cut scaled Code INL
=================  ==========  =============  ===============  ============
81.6 pF, tt        1.6 %       1.6 %          2.3 %            0.09 LSB
72.2 pF, low MIM   1.8 %       1.7 %          2.6 %            0.11 LSB
=================  ==========  =============  ===============  ============

C_INT was sized as 20 units of cap_mim_m3_1, 45 x 45 um (40 500 um2), each
its own instance. The drawn block holds it as 89 units of 21.26 x 21.26 um,
the unit that C_PK shares (design note: Integrator layout). The bottom
plates are on VSS, so their parasitic loads nothing.

The packet deck (backend_check with a Norton source of 4 and 20 uA in
place of the mirror, schematic, C_PK of 29.9 x 29.9 um) measured the mean
packet below. Both corners stay under the 3 % of the plan.

=========  ===========  ===========  ========
Corner     4 uA         20 uA        Growth
=========  ===========  ===========  ========
tt         2.492 pC     2.543 pC     2.06 %
ff_hot     2.209 pC     2.258 pC     2.22 %
=========  ===========  ===========  ========

2 Reset level and start offset
------------------------------

C_INT starts each conversion at V_RST, and the first packet moves only
once it has reached V_TH. That start offset, C_INT (V_TH - V_RST) / Q_PK,
is a ratio of MIM capacitors and does not follow the MIM corner. The
divider on VREF is now 40 units of res_high_po with V_RST at 21 units
(0.4725 V) and V_TH at 22 units (0.495 V), so the gap is VREF / 40 =
22.5 mV and the offset is 81.6 pF x 22.5 mV / 2.556 pC = 0.72 count. The
string keeps its 2.8 uA.

3 Packet capacitor
------------------

At 11 cells and tt, 74.4 counts with the 0.72-count offset need
Q_PK = (15 uA x 12.8 us - 1.84 pC) / 75.12 = 2.556 pC. The mean V_A is
about 0.48 V at 80 pF, so C_PK (VREF + V_A) alone asks for 1.852 pF. The
first cut's packet deck (backend_check at tt, 15 uA) measured 2.604 pC
with 1.883 pF and V_A near 0.45 V, 1.7 % above C_PK (VREF + V_A), which is
the top plate's parasitic and the switches' charge. With that excess,
C_PK is 1.81 pF, 29.9 x 29.9 um.

The packet deck at tt then gave 2.527 pC at 15 uA (interpolated between
its 4 and 20 uA runs), 1.1 % under the target, so C_PK was set to
30.05 x 30.05 um (1.83 pF). The whole column, though, delivers 2 to 3 %
less than the bench reference (see the failure note on the code centre),
and C_PK is now 29.65 x 29.65 um (1.78 pF), centred on the column. The
convert bench (schematic, tt) reads COUNT 74, 10.8 LSB, in both ranges.

4 Dump loop
-----------

The dump loop is a two-stage Miller amplifier whose output stage (MS)
drives DUMP and, through the reset switch, C_INT. Its output pole is about
gm_MS / C_INT. At 4 uA of output current MS carries 12 uA (the 8 uA
standing current plus the output), so gm_MS is about 0.33 mS at 70 C and
the pole falls from about 11 to about 3 Mrad/s when C_INT grows from 20 to
92 pF (its high corner). Raising the standing current far enough to hold
the first cut's crossover costs 10 to 17 uA.

The loop is slowed and given lead in place of current:

=================  ===========  ===========  ==========================
Part               First cut    Now          Effect
=================  ===========  ===========  ==========================
C_C (Miller)       1.8 pF       3.6 pF       halves gm1 / C_C
R_Z                40 kOhm      80 kOhm      zero 1 / (R_Z C_C) near 0.55 MHz, below the crossover
Standing current   8 uA         8 uA         unchanged
Tail               3 uA         3 uA         unchanged
=================  ===========  ===========  ==========================

The zero sits below the crossover and adds its lead where the output pole
takes its lag. The closed loop then settles with a time constant of about
0.2 us, so an error of 55 mV at the start of the reset (V_INT one packet
above V_TH) is inside 10 mV within about 0.35 us of the 0.9 us that LATCH
and SETTLE leave. The larger C_INT also divides every current transient
on DUMP by four.

No current was added, so the loop takes nothing from the well servo's
tracking tail and no device was added to the servo.

C_INT joins DUMP through the reset switch MRN, whose source sits at
V_RST. The higher V_RST leaves it little overdrive at ss_cold, so it went
to 160 um (failure note: C_INT reset switch at ss_cold) and then to 320 um
for the reset after an overload (section 6).

The dump loop deck (dump_loop, schematic, C_INT lifted to its high corner)
gave the phase margins below before the column's stability bench was run.

=========  ===============  ================
Corner     4 uA             20 uA
=========  ===============  ================
tt         84.3 deg         94.8 deg
ff_hot     72.7 deg         81.5 deg
sf_cold    89.7 deg         108.7 deg
fs_hot     114.7 deg        135.2 deg
=========  ===============  ================

At ss_cold the loop gain stays near 0 dB from 1 to 10 MHz with a phase of
-35 to -65 degrees, because the res_high corner moves the lead zero down,
so the crossing that the deck reports lies between 3.7 and 12 MHz with
more than 115 degrees of margin.

5 Results
---------

The column benches give the figures below (schematic, one run each, no
mismatch samples, C_PK of 29.65 x 29.65 um). The startup, codes and power
runs were made with the reset switch at 40 um, before it was widened, and
the stability runs with it at 160 um.

The stability bench holds C_INT at its high MIM corner at every corner
and gives the dump loop's margin at 4 and 20 uA. The last column is the
bench's pm_deg, the worst of all its loops.

=========  ========  ==========  ==========  ==========
Corner     Range     4 uA        20 uA       pm_deg
=========  ========  ==========  ==========  ==========
tt         16 uA     77.0 deg    88.5 deg    66.4 deg
tt         64 uA     77.0 deg    84.6 deg    77.0 deg
ss_cold    16 uA     105.1 deg   128.8 deg   70.0 deg
ss_cold    64 uA     no value    no value    no value
ff_hot     16 uA     69.3 deg    80.1 deg    68.6 deg
ff_hot     64 uA     69.5 deg    79.6 deg    69.5 deg
sf_cold    16 uA     79.4 deg    98.0 deg    75.5 deg
sf_cold    64 uA     79.9 deg    98.6 deg    79.9 deg
fs_hot     16 uA     86.1 deg    103.8 deg   77.1 deg
fs_hot     64 uA     86.5 deg    104.3 deg   79.5 deg
=========  ========  ==========  ==========  ==========

At ss_cold in the 64 uA range the bench's operating point with 16 cells
gives a mirror output of 2.70 uA in place of 20 uA, so the bench prints an
error and no margin. The same point gives 2.68 uA with the integrator of
the first cut, so it is not set by the integrator.

The codes bench converts 16 cells after idle, 0 cells after 16 and 8 cells
after 0, at tt.

=========  ==========  ==========  ===========  =========
Range      0 cells     8 cells     16 cells     Code INL
=========  ==========  ==========  ===========  =========
16 uA      20 (0.0)    59 (7.8)    98 (15.6)    0.0 LSB
64 uA      21 (0.2)    60 (8.0)    99 (15.8)    0.0 LSB
=========  ==========  ==========  ===========  =========

The startup bench holds C_INT after a range change with 16 cells. Its
error at the end of SETTLE is listed for the 64 to 16 uA change (16 uA
range) and the reverse (64 uA range).

=========  ===========  ===========
Corner     16 uA        64 uA
=========  ===========  ===========
tt         +5.0 mV      -3.5 mV
ss_cold    -2.5 mV      -4.6 mV
ff_hot     +3.9 mV      -1.9 mV
sf_cold    -3.7 mV      -8.5 mV
fs_hot     -1.7 mV      -6.1 mV
=========  ===========  ===========

The power bench gives 247.2 uW at tt in the 64 uA range with 16 cells,
against 237.8 uW for the first cut. The dump loop draws the same current
as before, and the difference was not traced to a block here.

6 Reset after an overload
-------------------------

A conversion that overloads can leave V_INT at 0.8 V, so the reset must
take up to 92 pF x (0.80 - 0.4725) V = 30 pC off C_INT (high MIM corner)
inside the 8 clocks of SETTLE and leave it within 10 mV of V_RST.

At ss_cold the reset switch MRN has its source at V_RST and its gate at
1.1 V, so it works a few tens of mV above its threshold. It then carries a
saturation current of a few tens of uA and does not act as a switch until
V_INT is within about 0.1 V of DUMP. The pfet MRP conducts only while
V_INT is well above its threshold, about 0.6 V at ss_cold, and at 8 um it
adds little. The overload deck (``signoff sim signoff/beryl.toml overload
--corner CORNER --at range64=R -j 1``, commit 54f1458, schematic with the
extracted core) gave the figures below before the change. The two ranges
agree within 1 mV at every corner.

===============  =============  ===============
Corner           16 uA range    64 uA range
===============  =============  ===============
tt               +1.0 mV        +1.0 mV
ss_cold          +93.2 mV       +92.4 mV
ff_hot           +3.1 mV        +3.0 mV
sf_cold          -0.9 mV        -0.5 mV
fs_hot           -2.3 mV        -2.3 mV
ss_cold_rc_low   +54.5 mV       +53.8 mV
===============  =============  ===============

At ss_cold V_INT fell from 0.804 to 0.566 V in SETTLE, a mean of 27 uA
out of C_INT, with DUMP 7 mV above V_RST at the release. The dump loop
itself holds DUMP within 0.9 mV of V_RST at 20 uA (stability bench at
ss_cold on the same commit), so the switches set the error.

The switches are widened, and no current is added:

===========  ==========  ==========  =========================================
Device       Before      After       Reason
===========  ==========  ==========  =========================================
MRN          160 um      320 um      halves R_on near V_RST and doubles the
                                     saturation current below 0.6 V
MRP          8 um        32 um       takes V_INT from 0.8 to 0.6 V, where the
                                     pfet has 0.2 V of overdrive
===========  ==========  ==========  =========================================

The time at ss_cold with 92 pF is estimated in two parts. Down to about
0.56 V both devices are saturated, so the time scales with their width.
The present pair covers those 0.24 V in the whole of SETTLE, and with
twice the nfet and four times the pfet, which carries most of the current
above 0.6 V, it takes under 0.4 us. Below 0.56 V MRN works as a
resistor. The failure note on the reset switch puts the 40 um switch at a
time constant of about 0.8 us against 91 pF at this corner, so 320 um
gives about 0.1 us, and the remaining 90 mV fall to 5 mV in about 0.3 us.
The sum, 0.7 us with the 30 ns edge of RSTS, fits the 0.8 us of SETTLE,
and the clock of LATCH that precedes SETTLE in the column is margin.
SETTLE stays at 8 clocks.

The discharge current, up to about 0.2 mA at the start, flows into DUMP,
where MS sinks it. The dump loop crosses over at 1.3 MHz with 20 uA at
ss_cold, so DUMP returns to V_RST well within the tail of the discharge.

The wider switches cost a little at the release and on V_INT. With about
0.33 V of overdrive at tt, the 320 um nfet injects its channel and overlap
charge, about 0.17 pC, half of it onto C_INT, which moves V_INT by about
-1.5 mV after the release. The wider pfet returns about a tenth of that.
The deeper junctions add about 0.1 pF to V_INT, 0.1 % of C_INT. At the
fast corners R_on is already a few tens of Ohm, so the dump loop's margin
there does not move, and at ss_cold C_INT hangs more tightly on DUMP,
which takes some of the 107 to 131 degrees that the dump loop has there.

The overload deck on commit 9d4d7de, which carries the wider switches,
gave the figures below in the 16 uA range (same command). Each run takes
12 to 13 CPU-s, so the row reset_after_overload adds about 63 CPU-s to a
whole run.

===============  ==============  ============  ============
Corner           C_INT - V_RST   DUMP - V_RST  V_F
===============  ==============  ============  ============
tt               +1.9 mV         +1.9 mV       0.181 V
ss_cold          +5.8 mV         +0.0 mV       0.184 V
ff_hot           +4.0 mV         +4.0 mV       0.172 V
sf_cold          +1.0 mV         +1.0 mV       0.175 V
fs_hot           +0.4 mV         +0.2 mV       0.158 V
ss_cold_rc_low   -3.3 mV         -4.0 mV       0.159 V
===============  ==============  ============  ============

Every run started from V_INT at 0.804 to 0.806 V with 19.2 to 20.7 uA
from the mirror. At ff_hot and tt the remaining error is the dump loop's
own settling after the discharge surge, which is now larger. backend_check
at ss_cold_rc_low (``signoff sim doc/crossings.toml backend_check --corner
ss_cold_rc_low -j 1``) read -5.3 mV, against +46.5 mV before.

The stability bench on the same commit gave the dump loop's margins below,
with the bench's pm_deg, the worst of all its loops, in the last column.

=========  ========  ==========  ==========  ==========
Corner     Range     4 uA        20 uA       pm_deg
=========  ========  ==========  ==========  ==========
tt         16 uA     76.3 deg    81.8 deg    68.0 deg
tt         64 uA     76.3 deg    81.1 deg    69.9 deg
ss_cold    16 uA     96.0 deg    115.4 deg   68.7 deg
ss_cold    64 uA     96.7 deg    116.1 deg   74.2 deg
ff_hot     16 uA     69.5 deg    78.5 deg    69.5 deg
ff_hot     64 uA     69.7 deg    78.2 deg    65.8 deg
sf_cold    16 uA     79.5 deg    99.0 deg    70.3 deg
sf_cold    64 uA     79.9 deg    97.5 deg    72.8 deg
fs_hot     16 uA     80.8 deg    92.6 deg    80.8 deg
fs_hot     64 uA     81.1 deg    92.5 deg    71.1 deg
=========  ========  ==========  ==========  ==========

The dump loop deck gave 69.2 to 117.3 degrees over the five corners and
the four crossings. The other rows that the change could move were run on
the same commit and are met.

=====================  ============================================  ==========================
Row (bench)            Figure                                        Corners and range
=====================  ============================================  ==========================
range_change_vint      -1.5 to +4.2 mV, the largest at tt            five corners, both ranges
(startup)
packet_charge          2.202 pC (ff_hot) to 2.776 pC (ss_cold)       five corners, 16 uA range
(packet)
main, main_tt          COUNT 74, 10.8 LSB at tt, COUNT 67, 9.4 LSB   tt and ss_cold, 16 uA range
(convert)              at ss_cold, release error +2.9 and -1.5 mV
model_agreement        0.2 LSB at tt and ss_cold                     tt and ss_cold, 16 uA range
(convert)
power (power)          230.68 uW, against 230.69 uW on commit        tt, 64 uA range
                       54f1458
=====================  ============================================  ==========================

No bias current was added. The wider gates add about 0.4 pF, charged from
VDD once a conversion, which is under 0.05 uA on average.
