.. ---------------------------------------------------------------------------
.. release_vf.rst  attempts on V_F at the release of QRST
.. ---------------------------------------------------------------------------

Attempts on release_vf and step_release_vf
==========================================

Both rows ask for V_F of 0.15 to 0.21 V when QRST opens. release_vf reads
the convert bench (11 cells after 16 in the other range), and
step_release_vf the fullscale bench (0 to 16 and 16 to 0 cells, with and
without a range change). Every figure is from the schematic with no
mismatch samples.

1 New units with the first-cut servo
------------------------------------

Low-threshold units at IC below 1, 6.4 pF of C_QFG, kick capacitor of
2.6 pF, servo input pair W = 2 um, L = 3 um.

``signoff sim signoff/beryl.toml fullscale --corner tt --at range64=1 --samples 0 -j 1``

vf_step_release_v 0.085 to 0.229 V, vf_release_v 0.127 V. The tracking tail
was squeezed to 0.1 V by the narrow input pair at 16 cells, so the servo
lost its current when it was needed most.

2 Wide input pair (W = 8 um, L = 2 um), 2:1 output mirrors
----------------------------------------------------------

``signoff sim signoff/beryl.toml stability --corner CORNER --at range64=0 -j 1``

The well loop's phase margin fell to 49.9 deg at tt, 51.3 deg at ss_cold
and 54.8 deg at sf_cold, with its crossover at 175 to 192 kHz, so this
servo was not kept.

3 Wide input pair, 1:1 output mirrors
-------------------------------------

``signoff sim signoff/beryl.toml convert --corner tt --at range64=R -j 1``
``signoff sim signoff/beryl.toml fullscale --corner tt --at range64=R --samples 0 -j 1``

release_vf 0.179 V (16 uA range) and 0.143 V (64 uA range) at tt, 0.177 V
and 0.130 V at sf_cold.
vf_step_release_v 0.117 to 0.213 V (16 uA range) and 0.094 to 0.179 V
(64 uA range) at tt. The stability rows hold 69.3 to 77.9 deg.

Analysis
--------

In the fullscale bench the bitline current itself is still moving when QRST
opens: after a range change IREF dips from 15.2 to 6 uA and V_RWL takes
about 2 us to settle, and after the 0 to 16 cell step V_RWL drops by 0.1 V.
With an ideal bitline step (scratch deck of the same netlist at tt, 64 uA
range) V_F at the release is 0.134 to 0.251 V. Below 16 cells the loop is
set by the right-half-plane zero of the G to RBL path, and with about 40 pF
on G and a coupling near 0.6 the relaxation of RBL at zero cells has a time
constant of the order of 1 us, which is longer than SETTLE allows for a
50 mV error.
