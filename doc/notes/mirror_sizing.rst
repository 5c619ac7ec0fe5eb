.. ---------------------------------------------------------------------------
.. mirror_sizing.rst  hand sizing of the QFG mirror core and its cascodes
.. ---------------------------------------------------------------------------

==========================================
QFG mirror core, output cascodes and servo
==========================================

1 Design
========

Every mirror unit is a low-threshold self-cascode (pfet_01v8_lvt) with its
gate on the QFG node G and its body on RBL. The top half (L = 1.6 um) and the
cascode half (L = 0.8 um) have the same 64 fingers of 10 um, so the
self-cascode ratio is 2 and each unit can be drawn as one row of stacked
gates. Four units form the input with drain and body on RBL. The centre
output unit (A) serves both ranges, and three more (B) join it in the
16 uA range. Each output branch reaches OUT through a plain cascode pfet in
its own n-well, tied to its source. The cascode bias level is made by a
replica of those cascodes (MCR in the well servo) with its source on RBL and
an eighth of a unit's current, so the drains of the output units sit at the
input units' drain at every current, supply and corner. That level (CBREF)
reaches the cascode gates (CB) through a class-AB buffer (note on the output
cascode bias buffer), so MCR no longer carries their charge. A slice of an
eighth of a unit (MCU) returns to RBL the current that MCR takes out of it.

Each unit is two half units in parallel, and the half unit's own sheet
(beryl_mirror_half) holds the only statement of its sizes: 32 fingers of
10 um in each device, L = 1.6 um on top and 0.8 um in the cascode. The
core's sheet places that symbol sixteen times and the core's layout script
reads the sizes from the same sheet, so the table below gives the unit rows
as a sum of two halves.

The table below lists the devices of the core and of the servo parts that
sit in the RBL well.

=========== ============= ====== ======== == ============================
Device      Kind          W (um) L (um)   nf Role
=========== ============= ====== ======== == ============================
I0..3       2 half units  640    1.6, 0.8 64 input units
A0          2 half units  640    1.6, 0.8 64 centre output unit
B0..2       2 half units  640    1.6, 0.8 64 16 uA range output units
MCA         pfet_01v8_lvt 240    2        24 cascode of A, well on NA
MCB         pfet_01v8_lvt 720    2        72 cascode of B, well on NB
CC0..3      cap_mim_m3_1  28     28       1  C_QFG, 6.4 pF in all
MR          pfet_01v8     0.42   8        1  cutoff pfet
MQ          pfet_01v8_lvt 1      0.35     1  QRST switch, pfet side
MKT, MKC    pfet_01v8_lvt 80     1.6, 0.8 8  servo tracking unit (servo)
MCUT, MCUC  pfet_01v8_lvt 80     1.6, 0.8 8  RBL return slice (servo)
MCR         pfet_01v8_lvt 30     2        3  cascode bias replica (servo)
=========== ============= ====== ======== == ============================

2 Hand sizing
=============

The kit figures in this section come from operating points of a single unit
at tt with V_F = 0.18 V and the drain on RBL (a scratch deck of the
schematic devices, not a project bench).

2.1 Inversion coefficient
-------------------------

At 20 uA a unit has gm/I = 16.0 /V at tt and 14.4 /V at fs_hot, against
about 23.7 /V in weak inversion (0.2 uA). With gm/I falling as
2 / (1 + sqrt(1 + 4 IC)) of its weak-inversion value, the composite
inversion coefficient is about 0.7 at tt and 0.65 at 70 C. The body factor
n = 1 + gmb/gm is 1.34.

2.2 Gate capacitance and coupling
---------------------------------

A unit carries 3.5 pF of gate capacitance at 1 uA and 4.0 pF at 20 uA, of
which most ends on the well. Added by hand, the units, the two eighth-unit
slices, C_QFG (6.4 pF) and the range kick capacitor (2.6 pF, to RANGEB) put
38 to 42 pF on G, under the 50 pF budget. The input impedance with G floating is
1 / (4 (gmb + k gm)). At 80 uA and tt (gm 0.32 mS, gmb 0.11 mS a unit) the
zin run gives 844 Ohm, which puts the coupling k near 0.6. Standard-threshold
units were tried and give k near 0.25 (section 4).

2.3 Output resistance
---------------------

A unit at V_SD = 0.18 V has only about 90 kOhm at 20 uA, because the cascode
half sits near the edge of saturation. The cascode pfet at L = 2 um
multiplies that by about 100. The outz run at tt gives 0.18 % over the
window at 18.8 uA, an output resistance of about 12 MOhm. At L = 0.5 um the
cascode gained only 17 and the change was 1.0 to 1.5 %.

2.4 Drain matching
------------------

MCR runs at the current density of MCA and MCB, with its body on its source
like theirs, so V(NA) and V(NB) follow RBL. In a scratch deck of one output
branch at 1.1 V, NA stays within 3.5 mV of RBL from V_INT = 0.3 V to 0.7 V at
tt, ss_cold and fs_hot. With the unit's r_o I of about 1.8 V, 3.5 mV is a
ratio error under 0.2 %.

In the whole front end the reference does worse. With an ideal source
copying CBREF onto CB, NA sat about 13 mV below RBL at ff_hot and fs_hot
with zero cells, and NB 12 mV above RBL at ss_cold with 16 cells and
30.6 mV above it after the change into the 16 uA range (scratch runs of the
fullscale deck, attempt record on the output drains). The reference is not
revisited yet, and signoff/pending lists it.

2.5 Ratio matching
------------------

With A_VT = 5.856 mV um and 1536 um2 of gate, one unit has sigma(V_T) of
0.106 mV and, at gm/I = 16 /V, a current sigma of 0.17 %. The ratio sigma is
0.19 % in the 64 uA range (one unit against four) and 0.12 % in the 16 uA
range, inside the 0.33 % budget. The return slice and its nfet add an error
of an eighth of a unit's current times their own mismatch (about 3 %), so
under 0.1 % of the ratio.

2.6 Area
--------

The eight units hold 12 288 um2 of gate. With a finger pitch of about 3.3 um
(both gates, an uncontacted gap and one contacted diffusion) a unit is about
2 100 um2, so the array is about 17 000 um2 before dummies. The cascodes add
1 920 um2 of gate in two wells. C_QFG and the kick capacitor sit above the
units. The estimate is close to the 20 000 um2 budget, and the drawn core
decides it.

3 Results
=========

Every figure below is from the schematic, run with `signoff sim` on the
benches of the project after the change that drives them from the array and
the replica.

=============== ================================ ================ ==============
Row             Run                              Figure           Limit
=============== ================================ ================ ==============
input_impedance zin, tt, 64 uA                   844 Ohm          1 kOhm
input_impedance zin, ss_cold, 64 uA              765 Ohm          1 kOhm
input_impedance zin, ff_hot, 64 uA               987 Ohm          1 kOhm
input_impedance zin, sf_cold, 64 uA              754 Ohm          1 kOhm
input_impedance zin, fs_hot, 64 uA               1642 Ohm         1 kOhm
output_window   outz, five corners, 64 uA, 1.1 V 0.02 to 0.19 %   0.5 %
stability       stability, five corners, 16 uA   69.3 to 77.9 deg 60 deg
stability       stability, tt, 64 uA             75.7 deg         60 deg
release_vf      convert, tt, 16 uA               0.179 V          0.15 to 0.21 V
release_vf      convert, tt, 64 uA               0.143 V          0.15 to 0.21 V
release_vf      convert, sf_cold, 16 uA          0.177 V          0.15 to 0.21 V
release_vf      convert, sf_cold, 64 uA          0.130 V          0.15 to 0.21 V
noise           noise, tt, 16 uA                 0.0008 LSB       0.1 LSB
step_release_vf fullscale, tt, 16 uA, no samples 0.117 to 0.213 V 0.15 to 0.21 V
step_release_vf fullscale, tt, 64 uA, no samples 0.094 to 0.179 V 0.15 to 0.21 V
=============== ================================ ================ ==============

At fs_hot the zin run sees RBL drift by 1.6 mV between the two halves of its
window, and the quadrature term is as large as the in-phase term. The same
mirror driven by an ideal bitline source (the earlier form of the bench)
gives 949 Ohm there.

4 Limits of the low-threshold unit
==================================

At fs_hot a unit needs only 12 mV of V_SG at 1 uA with V_F = 0.18 V, so the
servo must hold G within about 20 mV of VDD at zero cells in the 16 uA range.
Its output stage cannot reach that, and V_F settles at 0.115 V there
(stability run, fs_hot). A standard-threshold unit moves G to 0.07 to 0.63 V
over the corners, but its gate charge goes mostly to the channel and the zin
run at tt gives 1368 Ohm. See the failure note on the well servo's reach.

5 Results on the extracted core
===============================

The figures below are from the extracted core with the other blocks as
schematics, run with `signoff sim` at the servo of commit ba10166 (the
servo of section 3). Runs marked (m) include the replica with its range
kick on V_RWL (merge 09058ba), the others the replica before it. The
fullscale runs carry the row's ten mismatch samples.

=============== ================================== ============================ ==============
Row             Run                                Figure                       Limit
=============== ================================== ============================ ==============
stability       stability, tt, 16 uA               68.0 deg (well, 92 kHz)      60 deg
stability       stability, ss_cold, 16 uA          68.5 deg                     60 deg
stability       stability, sf_cold, 16 uA          70.3 deg                     60 deg
stability       stability, ff_hot, 16 uA           69.9 deg                     60 deg
stability       stability, fs_hot, 16 uA           79.0 deg                     60 deg
stability       stability, tt, 64 uA               73.0 deg                     60 deg
input_impedance zin, tt, 64 uA                     818 Ohm                      1 kOhm
input_impedance zin, ss_cold, 64 uA                743 Ohm                      1 kOhm
input_impedance zin, ff_hot, 64 uA                 950 Ohm                      1 kOhm
input_impedance zin, sf_cold, 64 uA                726 Ohm                      1 kOhm
input_impedance zin, fs_hot, 64 uA                 1519 Ohm                     1 kOhm
output_window   outz, tt, 1.1 V                    0.20 %                       0.5 %
output_window   outz, fs_hot, 1.1 V                0.24 %                       0.5 %
forward_bias    sweep, tt, 16 / 64 uA              0.207 / 0.213 V              0.3 V
forward_bias    sweep, 64 uA, four corners         0.184 to 0.215 V             0.3 V
inl             sweep, tt, 16 / 64 uA              0.065 / 0.006 LSB            0.5 LSB
inl             sweep, 64 uA, four corners         0.005 to 0.015 LSB           0.5 LSB
release_vf      convert, tt, 16 / 64 uA            0.178 / 0.154 V              0.15 to 0.21 V
release_vf      convert, sf_cold, 64 uA            0.141 V                      0.15 to 0.21 V
release_vf      convert, sf_cold, 16 uA (m)        0.175 V                      0.15 to 0.21 V
release_vf      convert, fs_hot, 64 uA (m)         0.167 V                      0.15 to 0.21 V
release_vf      convert, fs_hot, 16 uA (m)         0.138 V                      0.15 to 0.21 V
step_release_vf fullscale, tt, 16 uA (m)           0.108 to 0.234 V             0.15 to 0.21 V
step_release_vf fullscale, tt, 64 uA (m)           0.134 to 0.205 V             0.15 to 0.21 V
step_release_vf fullscale, sf_cold, 16 / 64 uA (m) 0.072 / 0.121 V lowest       0.15 to 0.21 V
step_release_vf fullscale, fs_hot, 16 / 64 uA (m)  0.071 / 0.105 V lowest       0.15 to 0.21 V
fullscale       fullscale, tt, 16 / 64 uA (m)      9.0 to 12.0 / -0.7 to 1.3 %  2 %
fullscale       fullscale, sf_cold, 16 / 64 uA (m) 10.8 to 13.4 / -1.5 to 1.5 % 2 %
fullscale       fullscale, fs_hot, 16 / 64 uA (m)  1.5 to 3.6 / -1.1 to 1.0 %   2 %
noise           noise, tt, 16 uA                   0.0009 LSB                   0.1 LSB
power           power, tt, 64 uA (m)               230.5 uW                     250 uW
=============== ================================== ============================ ==============

The four corners of the sweep rows are ss_cold, sf_cold, ff_hot and fs_hot.
The forward bias is the largest of VDD, NA, NB and the sixteen extracted
mid nodes of the units, each against RBL. VDD sets it in every run, with
NB within 2 mV of it in the 64 uA range. In the 64 uA range NB floats near VDD, so its forward bias follows
V_F and peaks on the 0 to 16 cell step.

After the merge of the integrator (merge b34fcff) the stability runs in the
16 uA range give 67.97 deg at tt (well loop, 92 kHz) and 84.1 deg at fs_hot
(worst loop, the well loop at 111.1 deg), the same well loop as before.

