.. ---------------------------------------------------------------------------
.. first_cut_benches.rst  first-cut mirror on the repaired benches
.. ---------------------------------------------------------------------------

=================================================
First-cut mirror figures on the repaired benches
=================================================

1 Bench changes
===============

The mirror benches (sweep, fullscale, zin and outz) no longer drive the
bitline from an ideal current. They share benches/frontend.inc, which holds
the real beryl_array with every row written to 1, the replica, and a kit pfet
current source on IREF (benches/iref_source.inc, at the time of these runs
an ideal 16 uA into a W=40 L=2 pfet diode mirrored into the pin, which
delivered about 15.2 uA; it was later sized to deliver 16.0 uA). RANGE and QRST reach the mirror
through kit buffers, and the activations step the cells through ACT.

Each reading starts from the worst previous state, follows 8 clocks of SETTLE
(0.8 us with QRST asserted) and is taken with QRST open. Every bench prints
V_F at the release of QRST and the V_INT it read at. Full scale is referred
to the current that enters IREF, read where RANGE has stood still for a
period.

The sequences are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Bench
     - Sequence
   * - sweep
     - 0 to 16 cells one at a time, then 16 to 0 and 0 to 16 in one step each; forward bias is taken over the whole run
   * - fullscale
     - 16 cells in the other range, then 0 (a range change), 16, 0, 0 in the other range, and 16 (a range change); fs_error_pct is the worse of the same-range and the range-change pair
   * - zin, outz
     - 0 cells, then 16 cells in the 64 uA range with its SETTLE, then the test with QRST open

2 Figures of the first cut
==========================

The first-cut circuit of commit 98b8054 (schematic netlists, no mismatch)
gave the figures below on the repaired benches, one run each with
`signoff sim signoff/beryl.toml BENCH --corner CORNER --at range64=R --samples 0`.
The table keeps them so that the effect of the benches and that of the
redesign can be told apart.

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 16 24 12 12

   * - Corner
     - Range
     - Full scale, same range (%)
     - Full scale, range change (%)
     - V_F at release after the largest steps (V)
     - INL (LSB)
     - Forward bias (V)
   * - tt
     - 16 uA
     - 2.12
     - 19.87
     - -0.157 to 0.243
     - 0.014
     - 0.201
   * - tt
     - 64 uA
     - 0.93
     - -83.2
     - 0.044 to 0.209
     - 0.028
     - 0.230
   * - ss_cold
     - 16 uA
     - -2.17
     - -1.39
     - -0.216 to 0.222
     - 0.120
     - 0.200
   * - ss_cold
     - 64 uA
     - 0.34
     - -85.2
     - 0.044 to 0.191
     - 0.022
     - 0.230
   * - ff_hot
     - 16 uA
     - 2.95
     - -0.81
     - 0.004 to 0.220
     - 0.049
     - 0.195
   * - ff_hot
     - 64 uA
     - -0.45
     - -80.1
     - 0.041 to 0.213
     - 0.144
     - 0.217
   * - sf_cold
     - 16 uA
     - -1.69
     - -2.18
     - -0.044 to 0.204
     - 0.061
     - 0.199
   * - sf_cold
     - 64 uA
     - -6.24
     - -89.3
     - 0.040 to 0.162
     - 0.019
     - 0.226
   * - fs_hot
     - 16 uA
     - 1.36
     - -2.03
     - 0.009 to 0.200
     - 0.050
     - 0.179
   * - fs_hot
     - 64 uA
     - -6.83
     - -87.4
     - 0.039 to 0.196
     - 0.095
     - 0.229

With ten mismatch samples at tt in the 16 uA range (fullscale run with the
row's samples), the same-range full scale spreads from 0.77 to 2.57 % and the
range-change figure from 17.9 to 21.1 %, so every sample misses the row.

The input impedance reads 1472 to 2180 Ohm over the corners (1760 Ohm at tt)
and the output current moves by 0.44 to 0.78 % over the window (outz, 1.1 V).
V_F at the release after the 0 to 16 cell step in the 64 uA range is 0.26 to
0.28 V on both benches.

3 Reading
=========

The ideal-source benches hid two faults. After a range change the first cut
does not settle in SETTLE at all: V_F at the release lies between -0.29 V
(RBL above VDD, after the 64 to 16 uA change with no cells) and 0.28 V, the
replica's V_RWL is still moving, and the range-change full scale is off by
up to 89 %. In a fixed range the error reaches 2.95 % at ff_hot and -6.8 %
in the 64 uA range at the slow PMOS corners, where the ratio depends on V_F.
The cells and the replica, which the old benches left out, add their own
mean and spread to both.
