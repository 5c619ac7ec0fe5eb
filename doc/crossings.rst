.. ---------------------------------------------------------------------------
.. crossings.rst  crossed corners beyond the specification's five
.. ---------------------------------------------------------------------------

=================
Crossed corners
=================

1 Corners
=========

The five corners of the specification tie supply, temperature and the
passives to the process. The crossings below pull them apart, and each
block's shortest bench was run once at each of them, outside CI. The corners
are defined in doc/crossings.toml, which includes signoff/beryl.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 16 30

   * - Corner
     - Process
     - VDD
     - Temp
     - res and cap
     - Purpose
   * - ss_cold_1v3
     - ss
     - 1.3 V
     - 0 C
     - high
     - slow and cold at the high supply
   * - ff_hot_1v1
     - ff
     - 1.1 V
     - 70 C
     - low
     - fast and hot at the low supply
   * - ff_hot_rc_high
     - ff
     - 1.3 V
     - 70 C
     - high
     - fast transistors against slow passives
   * - ss_cold_rc_low
     - ss
     - 1.1 V
     - 0 C
     - low
     - slow transistors against fast passives

Every run is ``signoff sim doc/crossings.toml BENCH --corner CORNER
--at range64=R -j 1`` on the schematic netlists with the extracted mirror
core, one nominal run (fullscale with ``--samples 0``), and backend_check
and dump_loop with no range. The first two corners ran on commit 2c9ee1b,
the other two and every backend_check and dump_loop run on commit b4bc74e,
whose only circuit change is a 1.7 % larger C_PK. The output_window row
holds its own supply of 1.1 V at every corner.

The range switch and the integrator's steering switches were widened later
(design review R26, failure note: Steering switches at sf_cold).
backend_check and dump_loop were run again at the four crossings on commit
78097da and gave the same figures within the last digit of the table in
section 2, except the release error at ss_cold_rc_low, 46.5 mV in place of
46.3 mV. The mirror's rows at the crossings were not run again.

2 Results
=========

The rows of the specification and of the project are listed first, with
every corner that was run.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 16 6

   * - Row (bench, range)
     - ss_cold_1v3
     - ff_hot_1v1
     - ff_hot_rc_high
     - ss_cold_rc_low
     - Limit
   * - input_impedance (zin, 64 uA), Ohm
     - 740
     - 947
     - 950
     - 749
     - 1000
   * - output_window (outz, 64 uA), %
     - 0.175
     - 0.250
     - 0.217
     - 0.202
     - 0.5
   * - stability (16 / 64 uA), deg
     - 67.4 / 73.1
     - 71.2 / 69.4
     - 73.0 / 72.0
     - 68.3 / 69.8
     - 60
   * - startup (16 / 64 uA), us
     - 1.96 / 4.59
     - 1.93 / 2.69
     - 1.64 / 2.47
     - 2.70 / 4.28
     - 10
   * - range_change_vrwl (16 / 64 uA), us
     - 0.18 / 0.12
     - 0.09 / 0.29
     - 0.14 / 0.17
     - 0.07 / 0.55
     - 0.8
   * - range_change_vint (16 / 64 uA), mV
     - 3.7 / 1.6
     - 0.1 / 2.0
     - 1.9 / 1.3
     - -0.3 / 2.9
     - 10
   * - memory (pattern), rows
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fullscale, nominal (16 uA), %
     - 20.5
     - 3.2
     - 6.6
     - 12.6
     - 2
   * - fullscale, nominal (64 uA), %
     - 0.26
     - 0.26
     - 0.22
     - -0.43
     - 2
   * - V_F at the release after the largest steps (16 uA), V
     - 0.141 to 0.252
     - 0.070 to 0.191
     - 0.123 to 0.243
     - 0.075 to 0.198
     - 0.15 to 0.21
   * - V_F at the release after the largest steps (64 uA), V
     - 0.147 to 0.214
     - 0.110 to 0.177
     - 0.139 to 0.215
     - 0.120 to 0.183
     - 0.15 to 0.21

The back end's own benches gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 16 6

   * - Figure (bench)
     - ss_cold_1v3
     - ff_hot_1v1
     - ff_hot_rc_high
     - ss_cold_rc_low
     - Rule
   * - C_INT against V_RST at the release (backend_check), mV
     - 1.6
     - -0.8
     - 7.9
     - 46.3
     - 10
   * - Count of a 15 uA bench current (backend_check)
     - 66
     - 84
     - 67
     - 87
     -
   * - Packet plates' forward bias (backend_check), V
     - 0.172
     - 0.243
     - 0.275
     - 0.073
     - 0.3
   * - V_INT peak (backend_check), V
     - 0.520
     - 0.527
     - 0.520
     - 0.528
     - 0.70
   * - Dump loop phase margin, 4 and 20 uA (dump_loop), deg
     - 76.2 to 79.5
     - 72.8 to 84.4
     - 70.1 to 76.2
     - 96.0 to 117.6
     - 60

3 Reading
=========

Every block that meets its rows at the five corners also meets them at the
crossings, with two exceptions. The second has since been mended.

The full-scale error in the 16 uA range and V_F at the release after the
largest steps miss at the crossings as they do at the specification's
corners, because the well servo does not settle the bitline after a range
change combined with a 16 to 0 cell step inside SETTLE. Both stay open in
signoff/pending with their attempts (design notes: Attempts on release_vf
and step_release_vf, Attempts on the full-scale row).

At ss_cold_rc_low the back end released C_INT 46 mV above V_RST, against the
plan's rule of 10 mV at the end of SETTLE. Slow nfets at 1.1 V left the
reset switch, whose source sits at V_RST, a few tens of mV of overdrive, so
C_INT followed DUMP only at the switch's saturation current. The overload
deck showed the same cause at ss_cold (failure note: Reset after an
overload at ss_cold). The reset switches were widened on commit 9d4d7de
(MRN from 160 to 320 um, MRP from 8 to 32 um), and backend_check then read
-5.3 mV at this corner::

   signoff sim doc/crossings.toml backend_check --corner ss_cold_rc_low -j 1 --out RUN

The overload deck at the same corner read -3.3 mV on that commit
(``signoff sim doc/crossings.toml overload --corner ss_cold_rc_low --at
range64=0 -j 1 --out RUN``), and the dump loop deck gave 84.8 to 104.8
degrees there, 69.2 degrees at ff_hot_rc_high and at least 71.2 degrees at
the other two crossings. The row reset_after_overload holds the overload at
the five corners, and the crossed case is closed.
