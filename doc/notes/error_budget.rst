.. ---------------------------------------------------------------------------
.. error_budget.rst  gain and offset budget of the 11-cell code
.. ---------------------------------------------------------------------------

Error budget of the main conversion
===================================

1 Gain equation
---------------

The conversion counts packets while C_INT integrates the mirror output for
T = 12.8 us. With C_INT starting at V_RST, the real-valued count is

   x = (I_INT T - C_INT (V_TH - V_RST)) / Q_PK

and COUNT is x rounded by the state that C_INT is left in. V_INT ends
between V_TH - Q_PK / C_INT and V_TH plus one ramp, so COUNT lies in
[x - I_INT T_CLK / Q_PK, x + 1), which is [x - 0.59, x + 1) at 11 cells.
The code is COUNT / 5 - 4 LSB. The rows need COUNT of 73 to 77 at tt
(10.5 to 11.5 LSB) and 65 to 85 at every corner (9 to 13 LSB). The design
centre is x = 74.4 at tt (code 10.88 LSB).

Q_PK is C_PK (VREF + V_A), with V_A the level of V_INT at the end of the
transfer, plus the charge of the top plate's parasitic and of the switches.
VREF is the bench's 0.9 V and V_TH and V_RST are taps of one res_high_po
string on it, so neither moves with the supply or the resistor corner.

2 MIM corners
-------------

Every MIM value below follows the kit's model of cap_mim_m3_1: area
capacitance camimc, perimeter capacitance cpmimc, and a side shrunk by
0.025 um (m3_dw) and shifted by the corner's tol_m3. The kit's values are
listed first.

=============  ===============  ===============  ==========
MIM corner     camimc           cpmimc           tol_m3
=============  ===============  ===============  ==========
typical (tt)   2.000 fF/um2     0.19 fF/um       0
high (ss_cold) 2.231 fF/um2     0.35 fF/um       -0.0455 um
low (ff_hot)   1.778 fF/um2     0.03 fF/um       +0.0455 um
=============  ===============  ===============  ==========

C_INT is 20 units of 45 x 45 um and C_PK one of 29.65 x 29.65 um, which
gives the capacitances below.

=============  ==================  ==================  ============  =============
MIM corner     C_INT               C_PK                C_INT / C_PK  Start offset
=============  ==================  ==================  ============  =============
tt             81.59 pF            1.778 pF            45.90         0.718 count
ss_cold        91.33 pF (+11.9 %)  1.993 pF (+12.1 %)  45.82         0.717 count
ff_hot         72.18 pF (-11.5 %)  1.569 pF (-11.8 %)  46.01         0.720 count
=============  ==================  ==================  ============  =============

The start offset C_INT (V_TH - V_RST) / Q_PK is a ratio of MIM capacitors
times VREF / 40 over VREF + V_A, so it stays at 0.72 count at every corner
while the signal term follows 1 / C_PK.

3 Gain terms
------------

The terms below move the count between tt and a corner. C_PK is the one
that the centre is placed for, and the others share a budget of 0.6 %.

==========================  ===============  =====================================================
Term                        tt to a corner   Source
==========================  ===============  =====================================================
C_PK (MIM corner)           +12.1 %, -11.8 %  kit model, section 2
Start offset                0.002 count      ratio of MIM capacitors
V_A at the transfer         +-0.15 %         1 mV of V_A is 0.072 % of Q_PK, comparator offset and delay within 2 mV
Packet growth at 11 cells   +-0.2 %          ramp at 11 cells changes by 12 % with C_INT, about 2.5 mV of V_A
Switch charge, parasitic    +-0.3 %          1.7 % of Q_PK at tt, a fifth of it moving with the corner
Reset error of C_INT        +-0.2 %          5 mV of release error is 0.16 count
Integrator current          own term         replica, IREF source and mirror, section 4
==========================  ===============  =====================================================

The integrator's own terms add to 0.85 % in the worst direction and to
0.45 % as a root sum of squares. Their signs differ between ss_cold and
ff_hot (the packet growth falls with C_INT at ss_cold, the switch charge
rises with the supply at ff_hot), so 0.6 % is the figure held.

With the centre at x = 74.4 and the integrator's own terms at +-0.6 %, the
MIM corners give the codes below.

=========  ==================  ==================  ==================
Corner     x, terms at -0.6 %  x, terms at 0       x, terms at +0.6 %
=========  ==================  ==================  ==================
ss_cold    65.87 (9.17 LSB)    66.27 (9.25 LSB)    66.68 (9.34 LSB)
ff_hot     83.90 (12.78 LSB)   84.41 (12.88 LSB)   84.92 (12.98 LSB)
=========  ==================  ==================  ==================

At ss_cold COUNT can fall 0.59 below x, and at ff_hot it can reach x + 1,
so the rounding leaves about 0.3 count at ss_cold and none at ff_hot when
every term sits at its limit. Any share of the integrator current beyond
these terms is therefore outside the row.

4 Integrator current
--------------------

The mirror output at 4 and 20 uA is printed by the stability bench at its
operating points (schematic, one run a corner and range). It carries the
IREF source, the replica and the mirror together. The table gives it
against its nominal and, in brackets, against tt.

=========  ===================  ===================  ===================  ===================
Corner     4 uA, 16 uA range    20 uA, 16 uA range   4 uA, 64 uA range    20 uA, 64 uA range
=========  ===================  ===================  ===================  ===================
tt         3.871 (-3.2 %)       19.425 (-2.9 %)      3.883 (-2.9 %)       19.588 (-2.1 %)
ss_cold    3.841 (-0.8 %)       18.794 (-3.3 %)      not measured         2.70 uA, see below
ff_hot     3.882 (+0.3 %)       19.600 (+0.9 %)      3.902 (+0.5 %)       20.215 (+3.2 %)
sf_cold    3.820 (-1.3 %)       18.185 (-6.4 %)      3.821 (-1.6 %)       19.095 (-2.5 %)
fs_hot     3.872 (0.0 %)        19.478 (+0.3 %)      3.857 (-0.7 %)       19.698 (+0.6 %)
=========  ===================  ===================  ===================  ===================

At tt the integrator current is 2 to 3 % under nominal, mostly from the
kit pfet that feeds IREF, which works with about 0.18 V across it. C_PK is
centred on the column as it stands, so the 11-cell code at tt lands on
x = 74.4 with that shortfall included. The spread from tt to the other
corners reaches -6.4 % (sf_cold) and +3.2 % (ff_hot, 64 uA range), ten
times the 0.6 % that the gain window leaves, and it comes from the mirror
ratio's dependence on corner and current. That term belongs to the mirror
and the replica, and the row main holds only once their share stays inside
about 0.6 %. At ss_cold in the 64 uA range the stability bench's operating
point at 16 cells gives 2.70 uA in place of 20 uA, with and without the
integrator changes, so that point is not a figure of the integrator.

5 Measured codes
----------------

The convert bench gives the codes below (schematic, one run each, no
mismatch samples, C_PK of 29.65 x 29.65 um, reset switch of 160 um).
V_INT stays inside its 0.35 to 0.70 V window, and the packet plates stay under
0.3 V of forward bias.

=========  ========  =====  ========  ==============  ===========  ===========
Corner     Range     COUNT  Code      Release error   V_INT peak   Plate bias
=========  ========  =====  ========  ==============  ===========  ===========
tt         16 uA     74     10.8 LSB  +6.1 mV         0.520 V      0.190 V
tt         64 uA     74     10.8 LSB  -0.6 mV         0.522 V      0.190 V
ss_cold    16 uA     64     8.8 LSB   -1.0 mV         0.518 V      0.075 V
ff_hot     64 uA     84     12.8 LSB  0.0 mV          0.526 V      0.260 V
=========  ========  =====  ========  ==============  ===========  ===========

The code at ss_cold misses the row by one count, which is the integrator
current's share of section 4. The row's attempts are kept with the other
attempts of the project.
