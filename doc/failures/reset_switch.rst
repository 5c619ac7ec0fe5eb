.. ---------------------------------------------------------------------------
.. reset_switch.rst  C_INT off V_RST at the release in ss_cold
.. ---------------------------------------------------------------------------

C_INT reset switch at ss_cold
=============================

The convert bench at ss_cold in the 16 uA range (schematic, second
conversion after 16 cells in the 64 uA range) left C_INT 14.0 mV above
V_RST at the release of RST_INT, against the 10 mV of the plan. A run with
R_Z at 60 kOhm in place of 80 kOhm gave the same 14.0 mV, so the dump loop
itself was not the cause.

Cause
-----

C_INT joins DUMP through the reset switch MRN, an lvt nfet whose source
sits at V_RST. Moving V_RST from 0.405 to 0.4725 V took 67 mV of its
overdrive, and at 1.1 V and 0 C the 40 um switch was left with a time
constant comparable to SETTLE against 91 pF.

Fix
---

MRN went from 40 to 160 um. The same convert run then gave -1.0 mV at
ss_cold in the 16 uA range, and the dump loop's margin at ff_hot fell from
70.9 to 69.3 degrees (stability bench).
