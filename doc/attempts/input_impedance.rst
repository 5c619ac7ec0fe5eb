.. ---------------------------------------------------------------------------
.. input_impedance.rst  attempts on the bitline input impedance row
.. ---------------------------------------------------------------------------

Attempts on input_impedance
===========================

The row asks for at most 1 kOhm at 64 uA and 100 kHz at every corner. Every
figure is from the schematic, 64 uA range, no mismatch samples.

1 Low-threshold units at IC below 1
-----------------------------------

Units of 64 fingers of 10 um (L = 1.6 and 0.8 um, pfet_01v8_lvt), C_QFG cut
to 6.4 pF, output cascodes of L = 0.5 um. The bench was still driven by an
ideal bitline source.

``signoff sim signoff/beryl.toml zin --corner CORNER --at range64=1 -j 1``

720 Ohm (sf_cold) to 939 Ohm (fs_hot), 817 Ohm at tt.

2 Standard-threshold units
--------------------------

The same units as pfet_01v8, to bring G away from VDD at fs_hot (failure
note: Well servo reach at the fast pfet corners). Bench driven from the
array and the replica.

``signoff sim signoff/beryl.toml zin --corner tt --at range64=1 -j 1``

1368 Ohm at tt. The standard units' gate charge goes mostly to the channel,
so the coupling k falls to about 0.25.

3 Low-threshold units, L = 2 um cascodes, servo with 1:1 output mirrors
-----------------------------------------------------------------------

``signoff sim signoff/beryl.toml zin --corner CORNER --at range64=1 -j 1``

754 Ohm (sf_cold), 765 Ohm (ss_cold), 844 Ohm (tt), 987 Ohm (ff_hot) and
1642 Ohm (fs_hot). At fs_hot RBL drifts by 1.6 mV between the two halves of
the window and the quadrature term equals the in-phase one. The earlier
ideal-source deck gives 949 Ohm at fs_hot with the same netlist.

4 Extracted core
----------------

The servo of attempt 3 with the drawn core, extracted, and the other
blocks as schematics.

``signoff sim signoff/beryl.toml zin --corner CORNER --at range64=1 -j 1``

726 Ohm (sf_cold), 743 Ohm (ss_cold), 818 Ohm (tt), 950 Ohm (ff_hot) and
1519 Ohm (fs_hot). At fs_hot the two halves of the window differ by 1.4 mV.

5 Servo with feedthrough cancellation
-------------------------------------

The servo of commit 588cbcf (attempt 5 of the release_vf record).

``signoff sim signoff/beryl.toml zin --corner fs_hot --at range64=1 -j 1``

1447 Ohm at fs_hot.

6 Smaller QRST n-switch
-----------------------

The n-side QRST switch cut from W = 4, L = 0.35 um to W = 1, L = 1 um, to
test it as the leakage path from G. The run is a scratch copy of the zin
deck that also prints G, SRV, RBL and V_RWL from 2.79 to 25 us.

``signoff sim /tmp/servo/scratch.toml zin_probe --corner fs_hot --at range64=1 --samples 0 -j 1``

1515 Ohm against 1519 Ohm, so the n-switch is not the path. In both runs
SRV falls to 0.20 V once QRST opens, G falls by 1.0 mV from 5 to 25 us
(about 2 nA on 40 pF), RBL rises by 2.8 mV, and V_RWL is flat after 5 us.

Analysis
--------

The mirror's own impedance is under 1 kOhm at every corner. At fs_hot the
array and the replica have not settled 3 us after the 0 to 16 cell step, and
the drift of the bitline current enters the reading. The margin at ff_hot
and fs_hot (949 to 987 Ohm) is small, because gm/I falls to 14.4 /V at 70 C.

On the extracted core most of the figure at fs_hot comes from a drift of
G. Once QRST opens the servo output runs to a rail (SRV at 0.20 V at
fs_hot), and the remaining paths from G to SRV, the core's switches MQ (a
low-threshold pfet) and MR, then carry 0.7 V. They are the likely source of
the 2 nA, which was not isolated further. The drift enters the bench's
sine fit: taken alone, a linear drift of 1.4 mV over the window accounts
for the whole quadrature term and for about a fifth of the in-phase term,
which leaves about 960 Ohm for the mirror at fs_hot, inside the limit with
little margin. Holding SRV at the level of G while QRST is open (a
follower of G switched onto SRV) would remove the voltage across MQ and
MR. It has not been built.

