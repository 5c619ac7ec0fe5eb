.. ---------------------------------------------------------------------------
.. fullscale.rst  attempts on the full-scale row
.. ---------------------------------------------------------------------------

Attempts on fullscale
=====================

The row asks for the full-scale current at the integrator within 2 % of
the current that enters IREF, with ten mismatch samples at every corner and
both ranges. The bench takes the worse of two pairs of readings: 16 cells
after 0 against 0 after 16 in one range, and the same pair with a range
change before each reading. Every figure is from the extracted core with
the other blocks as schematics, ten samples a run.

1 Servo of section 3 of the sizing note
---------------------------------------

``signoff sim signoff/beryl.toml fullscale --corner tt --at range64=R -j 1``

6.8 to 9.1 % (16 uA range) and -92.6 to -54.0 % (64 uA range) at tt. The
range change pair dominates both: the replica before its range kick left
V_RWL 0.1 V short 2 us after the change into the 64 uA range (scratch
run with probes, tt, no samples).

2 Servo with feedthrough cancellation
-------------------------------------

Commit 588cbcf (attempt 5 of the release_vf record), same replica.

``signoff sim signoff/beryl.toml fullscale --corner tt --at range64=R -j 1``

-0.9 to 3.6 % (16 uA range, 3 of 10 outside) and -90.4 to -51.8 %
(64 uA range) at tt.

3 Replica with its range kick
-----------------------------

The servo of attempt 1 with the replica of merge 09058ba.

``signoff sim signoff/beryl.toml fullscale --corner CORNER --at range64=R -j 1``

The table below gives the range of the ten samples.

======= ================ =================
Corner  16 uA range      64 uA range
======= ================ =================
tt      9.0 to 12.0 %    -0.7 to 1.3 %
sf_cold 10.8 to 13.4 %   -1.5 to 1.5 %
fs_hot  1.5 to 3.6 %     -1.1 to 1.0 %
======= ================ =================

ss_cold and ff_hot were not run.

Analysis
--------

The 64 uA range meets the row at the three corners run. In the 16 uA range
the same-range pair gives 2.0 to 3.1 % at tt and the range change pair 9.0
to 11.1 %. V_F at those releases is 0.11 to 0.13 V after the 16 to 0 cell
steps and 0.22 to 0.23 V after the change from the 64 to the 16 uA range
with 16 cells, so the well has not settled when QRST opens. With G floating
the bitline then relaxes through the read window, and in the 16 uA range
the current that charges the well is a large share of the 16 uA being
read. That is the likely cause, but the current was not measured
separately. The row depends on the servo settling inside SETTLE
(release_vf record).

Later figure
------------

The range switch was widened afterwards for its own reason (design review
R26). The clean-clone CI run of commit 78097da then read the 16 uA range at
1.6 to 20.1 % over the five corners (tt 10.9 to 13.7 %, ss_cold 17.5 to
20.1 %, sf_cold 15.3 to 17.9 %) and the 64 uA range at -0.7 to 1.9 %. Before
the change the starved switch had cut the 16-cell current at ss_cold and
sf_cold by about 2 %, and the rest of the rise was not taken apart. It is not
a further attempt on the row.
