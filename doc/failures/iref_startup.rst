.. ---------------------------------------------------------------------------
.. iref_startup.rst  replica start-up that needed IREF above VDD
.. ---------------------------------------------------------------------------

Replica start-up from a pfet source
===================================

The first replica started only because the bench fed IREF from an ideal
16 uA source with 10 MOhm to VDD, which lifted the pin 0.71 V above VDD at
tt before the loop ran (design review, R19). Two pfets from IREF, gated by
the V_F reference, then biased NBIAS. A kit pfet source cannot lift its
output above VDD, so with the benches fed from the kit source these pfets
never conducted. The loop still came up, but only because the OTA output
floats upwards while the OTA has no tail. In the startup bench on the
schematic V_RWL then took 4.6 us after the supply ramp at tt, 64 uA range,
and the slowest start-up was set by that drift.

Cause
-----

The start-up sensed a pin voltage that only an ideal source can reach. In
regulation the same pfets sat at zero gate drive on the pin, where any
leakage is taken from the unit current.

Fix
---

A small comparator senses IREF against the V_F reference. Whenever the
ports sink less than the pin delivers, the pin rises towards VDD, and above
about 40 mV of excess the comparator pulls the OTA output up through an
injection pfet. Only gates touch IREF. The injection pfet is driven through
two gain stages, so its gate swings from VSS to VDD and it is off in
regulation. V_RWL now settles within 1 % at most 0.75 us after the ramp at
every corner and in both ranges (startup runs of the schematic, all five
corners, both ranges).

A first version drove the injection pfet straight from the comparator,
whose output stops about 0.5 V above VSS. Sized for sf_cold, that pfet
leaked 52 to 92 nA into the OTA output in regulation at ff_hot and fs_hot
(replica_check, 16 uA range, schematic), which moved the pin by 6 mV. An
injection into the OTA tail instead of its output did not help either. V_RWL
still rose at only 0.07 V/us at sf_cold, most likely because at 1.1 V a tail
of several uA leaves the input pair no drain headroom.
