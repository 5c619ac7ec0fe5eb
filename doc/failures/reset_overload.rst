.. ---------------------------------------------------------------------------
.. reset_overload.rst  C_INT off V_RST after an overload at ss_cold
.. ---------------------------------------------------------------------------

Reset after an overload at ss_cold
==================================

After a conversion that leaves V_INT at 0.8 V, the overload deck
(``signoff sim signoff/beryl.toml overload --corner ss_cold --at range64=0
-j 1``, commit 54f1458, schematic with the extracted core) left C_INT
93.2 mV above V_RST at the end of SETTLE, against 10 mV. The other four
corners read within 3.1 mV. At the crossed corner ss_cold_rc_low the same
deck read 54.5 mV, and backend_check, which starts from 0.8 V with 15 uA,
read 46.5 mV.

Cause
-----

The reset switch MRN has its source at V_RST, 0.4725 V, and its gate at
VDD. At 1.1 V with slow nfets at 0 C, and with the body effect of that
source level, it is only a few tens of mV above its threshold, so the
160 um switch carried about 30 uA in saturation and V_INT fell by only
0.24 V in SETTLE. The pfet MRP of 8 um conducts only above about 0.6 V
and added little. The dump loop held DUMP within 7 mV of V_RST through
the reset, so the loop was not the limit. Normal conversions end within a
packet of V_TH, which is why the convert and packet benches never showed it.

Fix
---

MRN went from 160 to 320 um and MRP from 8 to 32 um, with no added
current (integrator note, section 6). On commit 9d4d7de the overload deck
read +5.8 mV at ss_cold and -3.3 mV at ss_cold_rc_low, and backend_check
at ss_cold_rc_low read -5.3 mV. The dump loop's margin at ss_cold fell
from 107 and 131 to 96 and 115 degrees at 4 and 20 uA (stability bench),
and the stability bench's pm_deg stays at 65.8 degrees or more at every
corner.
