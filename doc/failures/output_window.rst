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

Each output branch now reaches OUT through a plain cascode pfet (L = 2 um)
in its own well, with its gate one replica V_SG below RBL. The outz runs of
the schematic give 0.02 to 0.19 % over the five corners. A cascode of
L = 0.5 um gave 1.0 to 1.5 %, because a unit at V_SD = 0.18 V has only about
90 kOhm at 20 uA.
