.. ---------------------------------------------------------------------------
.. output_window.rst  mirrored current moves with the integrator node
.. ---------------------------------------------------------------------------

Output current over the integrator window
=========================================

The outz bench steps the output node over 0.3, 0.5 and 0.7 V at 1.1 V,
64 uA range and 16 cells, with QRST open. The mirrored current moves by
0.77 % over the window at tt (outz run of the schematic), against the
specification's 0.5 %. That is an output resistance of about 2.5 MOhm at
20 uA, where the plan budgets 10 MOhm.

Cause
-----

In the 64 uA range one self-cascode unit carries the output. Its top device
runs in triode with a small drain voltage, because the cascode half has
eight times its W/L, so the cascode multiplies the top device's resistance
only by a small factor. The input units share the structure and have only
V_F (0.18 V) of drain voltage, which rules out a smaller ratio for them.

Fix
---

None yet. The output units can take a longer cascode half or a lower W/L
ratio than the input units, at the cost of matching between the two kinds
of unit and of more G capacitance. The row stays open.
