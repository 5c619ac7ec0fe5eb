.. ---------------------------------------------------------------------------
.. servo_reach.rst  G cannot reach VDD at the fast pfet corners
.. ---------------------------------------------------------------------------

Well servo reach at the fast pfet corners
=========================================

With the low-threshold units of the second cut, the stability run of the
schematic at fs_hot reads V_F of 0.115 V at zero cells and 0.154 V at
16 cells in the 16 uA range, against 0.18 V. At ff_hot it reads 0.156 V at
zero cells. The other corners hold 0.169 to 0.180 V.

Cause
-----

At 70 C with V_F = 0.18 V a unit needs only 12 mV of V_SG at 1 uA (fs_hot),
so G must sit within about 20 mV of VDD. The servo's pull-up (M9) is in
triode there, and the input pair must run far out of balance before the
pull-down lets go, so G stops about 35 mV below VDD. Standard-threshold units
move G to 0.07 to 0.63 V over the corners, but at the same size their gate
charge goes mostly to the channel, and the zin run at tt gives 1368 Ohm.

Fix
---

Widening the servo's output mirrors (M3, M4, M6, M9) raised V_F at zero
cells from 0.107 to 0.115 V at fs_hot. No full fix yet. A unit with a
threshold between the two flavours, or a level shift of G below the servo
output, is needed, and the row stays open.

On the extracted core the stability run gives V_F of 0.120 V at fs_hot and
0.159 V at ff_hot at zero cells in the 16 uA range. A fixed tail of 6 uA
gave 0.104 V at fs_hot, and the fixed tail of 4 uA with the cancellation
branches gave 0.126 V (failure note: Feedthrough cancellation at the
servo's rail). In weak inversion a pull-up with 12 mV across it carries a
third of its saturated current, so the input pair must run about
n U_T ln 3 (45 mV at 70 C) out of balance before the pull-down lets go,
whatever the mirror ratios. Only a higher output swing removes the error:
a second gain stage ahead of the pull-down, or a level shift that puts G
above SRV, such as a pfet source follower between SRV and the QRST switch
with a compensation capacitor on SRV in place of the G capacitance.

