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

Analysis
--------

The mirror's own impedance is under 1 kOhm at every corner. At fs_hot the
array and the replica have not settled 3 us after the 0 to 16 cell step, and
the drift of the bitline current enters the reading. The margin at ff_hot
and fs_hot (949 to 987 Ohm) is small, because gm/I falls to 14.4 /V at 70 C.
