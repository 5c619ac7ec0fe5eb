.. ---------------------------------------------------------------------------
.. model.rst  real-number model of the column
.. ---------------------------------------------------------------------------

Column model
============

1 Equations
-----------

``model/beryl_column.sv`` describes the analog column with real numbers,
with the pins of the column's SPICE view, and fills the column of the top
cell's Verilog view, ``rtl/beryl_mac.sv``, under the sequencer
``rtl/beryl_seq.sv`` in Icarus. The cells take their weights through WWL,
WBL and WBLB as the drawn cells do, so the model's runs write them through
the pins before each START. Each parameter is
measured by a short block simulation at the corner being modelled (design
note: Model parameters). The model steps from clock edge to clock edge and
solves the integrator exactly between them.

With k cells whose activation and weight are both 1, the bitline carries
the standing ports and the cells, which see the bitline through their drain
conductance g_cell:

   I_BL = (I_standing + k I_u) (1 + g_cell (V_F,u - V_F))

While QRST is asserted the well servo holds V_F at the level that it leaves
at the release, V_F,rel. Once QRST is released G floats, and the bitline
moves with any change of its current through the input resistance R_in,
so V_F = V_F,rel + R_in (I_BL - I_BL,rel). The two equations are solved
together. The activations are held through a conversion, so in normal
operation I_BL equals I_BL,rel and R_in moves nothing.

The mirror's ratio r is read at the standing current and at 16 cells and
interpolated in between, and the mirrored current falls with V_INT through
the output conductance g_out:

   I_INT = r(I_BL) I_BL (1 + g_out (V_INT - V_ref))

While RST_INT is asserted C_INT sits at V_RST. At the release it starts
from V_RST plus the release error e(I_INT), interpolated between its values
at 4 and 20 uA, and then follows C_INT dV_INT/dt = I_INT(V_INT).

The comparator decides on each rising edge of CLK while INTEGRATE is high,
and trips at V_TH plus its offset. A decision of 1 moves one packet in the
following low half of the clock. The packet charge grows with V_INT at the
end of its transfer, Q = Q_0 + C_q V_end, so charge conservation on V_INT
gives

   V_end = (C_INT V_INT - Q_0) / (C_INT + C_q)

At each release the model also adds the memory of the step since the
previous release. The charge grows with the step of the bitline current in
nepers, L = ln(I_BL / I_BL,prev), with one factor for rises and one for
falls into each range, and flows into C_INT as a current that decays with
the time constant tau_m:

   Q_m = q_rise L (L > 0) or q_fall L (L < 0),   I_m(t) = (Q_m / tau_m) exp(-t / tau_m)

The sequencer counts the decisions exactly as on the transistors, and the
code in LSB is COUNT / 5 - 4.

2 Parameters
------------

The table below lists the parameters and the block run that measures each.
The unit, mirror and ratio parameters are measured in both ranges.

==================  ===========  ============================================
Parameter           Unit         Block run
==================  ===========  ============================================
I_u                 A            unit: one cell at V_F = 0.18 V
I_standing          A            unit: the four standing ports
g_cell              1/V          unit: 16 cells at V_F of 0.16 and 0.20 V
r at 0 and 16       ratio        mirror: I_INT over I_BL at V_INT = 0.45 V
g_out               1/V          mirror: 16 cells, V_INT from 0.45 to 0.65 V
R_in                Ohm          mirror: one cell off with QRST open
V_F,rel             V            mirror: V_F at the release of QRST
C_INT               F            packet: a bench current ramps V_INT
Q_0, C_q            C, F         packet: single packets at several levels
V_TH, V_RST         V            packet: the divider's taps
offset              V            packet: the comparator's trip point less V_TH
e at 4 and 20 uA    V            packet: C_INT at the release after a reset
q_rise, q_fall      C            fullscale: memory of the four largest steps
tau_m               s            fullscale: charge-weighted centroid of the memory
==================  ===========  ============================================

q_rise and q_fall are least-squares fits through zero of the charge against
L over the two rises and the two falls into each range (beryl/model.py), so
each fit meets two steps with one factor. tau_m is at least 10 ns.

3 Use
-----

The convert bench writes the parameters of its corner into ``model.params``
in its run folder, runs the model on the transistor deck's sequence (16
cells in the other range, then 11 cells), and prints the model's code and
its distance from the transistor code (code_error_lsb). It then runs the
model's code sweep, 0 to 16 cells back to back, and prints its endpoint
INL (model_code_inl_lsb). Last it runs the model through the four largest
steps into its range and prints, for each, the model's memory charge less
the transistors' from the same fullscale run, in LSB
(model_memory_STEP_lsb), and the largest (model_memory_error_lsb). The long records (``make model-records``, datasheet
section 6) run on the same parameters.

4 Limits
--------

The model's memory of the previous conversion is the charge of the step of
bitline current alone. It takes V_INT at the release from the packet deck's
reset from 0.52 V, the top of where a normal conversion leaves C_INT. The
fit through zero cannot follow a memory that is not proportional to the
step in nepers, and its error at the four largest steps is what convert
prints.

The transistor conversion runs at ngspice's default reltol of 1e-3, where
the packet deck saw the comparator decide 1 with V_INT 5 mV below V_TH, so
the packet deck runs at 1e-4. The convert deck at 1e-4 (``signoff sim
signoff/beryl.toml convert --corner tt --at range64=0`` on a copy of commit
39907b2, schematic leaves and the extracted core) took 15.2 minutes for its
transistor conversion against about 7 at the default, with the same COUNT
of 74. Ten such runs do not fit the 30 minutes of CI, so a decision near the
threshold can still differ by one count between the transistor conversion
and the model.
