.. ---------------------------------------------------------------------------
.. reset.rst  attempts on the reset of C_INT after an overload
.. ---------------------------------------------------------------------------

Reset after an overload and at ss_cold_rc_low
=============================================

The rows reset_after_overload (overload deck) and the release of C_INT at
the crossed corner ss_cold_rc_low (backend_check) hold C_INT within 10 mV
of V_RST at the end of SETTLE. Every figure below comes from the schematic
with the extracted mirror core, one run, no mismatch samples. Each command
was run from the project's root.

0 Before the change
-------------------

MRN of 160 um, MRP of 8 um, commit 54f1458.

::

   signoff sim signoff/beryl.toml overload --corner ss_cold --at range64=0 --out RUN -j 1
   signoff sim doc/crossings.toml overload --corner ss_cold_rc_low --at range64=0 --out RUN -j 1
   signoff sim doc/crossings.toml backend_check --corner ss_cold_rc_low --out RUN -j 1

+93.2 mV at ss_cold and +54.5 mV at ss_cold_rc_low from the overload deck,
and +46.5 mV from backend_check at ss_cold_rc_low.

1 Wider reset switches
----------------------

MRN of 320 um and MRP of 32 um, commit 9d4d7de.

::

   signoff sim signoff/beryl.toml overload --corner CORNER --at range64=0 --out RUN -j 1
   signoff sim doc/crossings.toml overload --corner ss_cold_rc_low --at range64=0 --out RUN -j 1
   signoff sim doc/crossings.toml backend_check --corner ss_cold_rc_low --out RUN -j 1

The overload deck read +1.9 mV at tt, +5.8 mV at ss_cold, +4.0 mV at
ff_hot, +1.0 mV at sf_cold, +0.4 mV at fs_hot and -3.3 mV at
ss_cold_rc_low. backend_check at ss_cold_rc_low read -5.3 mV. Both cases
are met.
