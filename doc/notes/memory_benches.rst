.. ---------------------------------------------------------------------------
.. memory_benches.rst  full scale, memory and input impedance benches
.. ---------------------------------------------------------------------------

=============================================
Full-scale, memory and input-impedance benches
=============================================

1 Design
========

A conversion integrates the mirrored current over 128 clocks after QRST
opens. Its full scale therefore has two parts: the current that the mirror
settles to, and the charge that the previous conversion leaves behind while
the current settles (its memory). The fullscale bench reads both in one deck
and one mismatch sample, from the real array and replica fed from IREF
through the kit pfet source, with V_INT held at 0.5 V.

The deck first takes two operating points with QRST asserted, 16 and 0 cells
in the range under test, and prints V_F for each. It then runs two
transients, each from the operating point of its first state, which take
the four largest steps into the range under test as back-to-back
conversions do: START changes RANGE and the activations, QRST opens after
SETTLE and closes again one clock before the next START. Every step runs
for the whole INTEGRATE window.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Transient
     - First state
     - Step 1
     - Step 2
   * - rise
     - 0 cells in the other range
     - 0 to 16 cells with a range change (rise_change)
     - 16 to 0 cells (fall_same)
   * - fall
     - 16 cells in the other range
     - 16 to 0 cells with a range change (fall_change)
     - 0 to 16 cells (rise_same)

beryl/history.py reads the deck's files. For each step it takes the settled
current as the mean of the last 0.5 us before QRST closes, finds the last
time at which the current lies more than 0.05 % from it, and integrates the
current less its settled value from the release to that time. The run fails
when the current still drifts by more than 0.05 % between the last two
0.5 us stretches, or leaves the band later than 1 us before the window's
end. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - memory_STEP_pct
     - charge of the step as a share of 128 clocks of the settled current
   * - history_STEP_lsb, history_error_lsb
     - the same charge in LSB (a cell's share of the IREF pin current over 128 clocks), and the largest of the four
   * - vf_step_release_v
     - V_F's lowest and highest value from 1 us after each release to the window's end
   * - drain_na_STEP_mv, drain_nb_STEP_mv
     - output unit drains against RBL at the release, and the furthest from it from 0.2 us after the release (NB in the 16 uA range only)
   * - fs_static_pct
     - full scale from the operating points with QRST asserted
   * - fs_settled_pct, fs_error_pct
     - full scale from the currents settled after the release, and the same with the memory of a step into each end, the worst of the four pairings

The full scale sums the settled currents and not the operating points,
because the release ends whatever current the clamp carries with QRST
asserted, and a conversion integrates what is left. Both figures are
printed, so that a difference between them shows.

The zin bench fits V_RBL over two periods of its 100 kHz test current with
an offset, a linear drift and the in-phase and quadrature terms of the
stimulus (beryl/zin.py), and prints the impedance, the drift over the window
and the rms residue. release_vf in the convert bench reads V_F's extremes
over the measured conversion from 1 us after its release, as
step_release_vf does.

Every bench takes its clock, SETTLE and INTEGRATE from benches/sequence.inc,
which follows rtl/beryl_seq.sv.

2 Cost
======

The transients run with Gear integration and a 20 ns step limit. The
trapezoidal rule rang by about 0.2 % in the current of the source that holds
V_INT, four times the settling band. One fullscale run took 15 to 19 s of
CPU on this machine, against about 12 s for the deck it replaces, so the 100
runs of the row cost about 28 CPU-minutes. A zin run takes about 12 s.

3 The built design on the repaired benches
==========================================

The design as built before the well clamp and the cascode bias buffer
(commit b721272, schematic netlists with the extracted core) ran the
repaired fullscale bench with its ten mismatch samples and the zin bench at
every corner, once, with
``signoff sim signoff/beryl.toml fullscale --corner CORNER -j 2`` and
``signoff sim signoff/beryl.toml zin --corner CORNER --at range64=1``. The
table gives the range over the samples.

.. list-table::
   :header-rows: 1
   :widths: 10 8 18 18 22 24

   * - Corner
     - Range
     - fs_error_pct (%)
     - history_error_lsb
     - vf_step_release_v (V)
     - Runs that never settled
   * - tt
     - 16 uA
     - 0.68 to 2.86
     - 0.16 to 0.21
     - 0.132 to 0.234
     - none
   * - tt
     - 64 uA
     - 0.23 to 1.83
     - 0.021 to 0.023
     - 0.140 to 0.207
     - none
   * - ss_cold
     - 16 uA
     - 2.72 to 4.91
     - 0.60 to 0.67
     - 0.145 to 0.250
     - none
   * - ss_cold
     - 64 uA
     - -0.44 to 1.56
     - 0.026 to 0.035
     - 0.139 to 0.217
     - none
   * - ff_hot
     - 16 uA
     - 0.27 to 2.26
     - 0.053 to 0.062
     - 0.099 to 0.222
     - none
   * - ff_hot
     - 64 uA
     - 0.74 to 2.17
     - 0.021 to 0.027
     - 0.125 to 0.201
     - none
   * - sf_cold
     - 16 uA
     - 2.95 to 4.18
     - 0.41 to 0.46
     - 0.123 to 0.238
     - sample 1
   * - sf_cold
     - 64 uA
     - -0.31 to 1.57
     - 0.024 to 0.031
     - 0.126 to 0.222
     - samples 1 and 6
   * - fs_hot
     - 16 uA
     - -0.56 to 1.54
     - 0.014 to 0.028
     - 0.080 to 0.208
     - samples 4, 6, 7 and 8
   * - fs_hot
     - 64 uA
     - 0.59 to 2.05
     - 0.037 to 0.045
     - 0.109 to 0.197
     - none

These fullscale figures were computed with the operating-point full scale
of the first version of the post, before the settled currents replaced it.
The samples that never settled drift by up to 3 % between the last two
0.5 us stretches at sf_cold, and at fs_hot leave the band after 11.8 us, as
G follows the servo's railed output through the QRST switch. The zin bench
read 728 to 934 Ohm at four corners and 964 Ohm at fs_hot, with a drift of
2.9 mV over the window there and 0.15 mV or less elsewhere, and a residue
of 5 uV at fs_hot.
