.. ---------------------------------------------------------------------------
.. replica.rst  replica bias, start-up and range kick
.. ---------------------------------------------------------------------------

============
Replica bias
============

1 Loop
======

The replica holds V_RWL so that its read ports sink the IREF current with
their drains at the V_F reference, the level at which the well servo holds
the bitline. The OTA compares the pin with the V_F reference and drives
V_RWL through RS. A Miller RC from V_RWL to the pin makes the loop's pole at
V_RWL dominant. NBIAS and the OTA tail come from half-ports at V_RWL, ranged
so that they carry 2 uA in both ranges. The loop is therefore self-biased,
and it needs a start-up.

2 Start-up
==========

The start-up senses the pin against the V_F reference. While the ports sink
less than the pin delivers, the pin rises towards VDD, and a comparator
with a built-in offset of about 40 mV flags the excess. Two gain stages then
pull the gate of an injection pfet to VSS, and the pfet pulls the OTA output
up until the ports take the pin current. Only gates touch the pin, so the
start-up adds no error to the unit current. The devices are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Role
   * - MSP
     - lvt pfet 0.42/20, gate at VSS
     - crude current of 0.1 to 0.5 uA, present before NBIAS
   * - MSB, MST
     - nfet 0.42/4 and 0.42/8
     - diode and comparator tail (half the crude current)
   * - MSA, MSC
     - nfet 1/1 and 3/1
     - input pair on the pin and on the V_F reference, 1:3 for the offset
   * - MSL, MSM
     - lvt pfet 1/1
     - mirror load, holds SUB near VDD in regulation
   * - MS2, MSK
     - lvt pfet 2/0.5, nfet 0.42/1
     - second stage, SU high while SUB is low
   * - MS3, MSQ
     - nfet 0.42/0.5, lvt pfet 0.42/20
     - third stage, SUP low while SU is high
   * - MSI
     - lvt pfet 1/2
     - injection into the OTA output

The comparator's input common mode sits near VDD, so its output stops about
0.5 V above VSS. An injection pfet driven straight from it was either too
weak at sf_cold or leaked into the OTA output at the hot corners. The two
stages swing the injection gate from rail to rail, so in regulation MSI
sees no gate drive. In replica_check (schematic, commit 08b4b75, every
corner and both ranges) MSI carries at most 1.4 nA in regulation (fs_hot)
and its gate sits within 3 uV of VDD. A 50 us supply ramp was also run in a
scratch bench at sf_cold and ff_hot (16 uA range), and the replica was
settled at the end of the ramp.

3 Range kick
============

After a change from the 16 to the 64 uA range, three quarters of the ports
that feed NBIAS switch off while V_RWL is still low, so the OTA tail falls to
about a quarter and V_RWL slews slowly. CK, 1.5 pF of cap_mim_m3_1 from
RANGE onto V_RWL, steps V_RWL at the edge by about 0.15 of VDD. The step
that the ports need is listed below, from the V_RWL of replica_check in
each range (schematic, commit 08b4b75).

.. list-table::
   :header-rows: 1

   * - Corner
     - V_RWL, 16 uA
     - V_RWL, 64 uA
     - Step
     - Step / VDD
   * - tt
     - 0.700 V
     - 0.871 V
     - 0.171 V
     - 0.143
   * - ss_cold
     - 0.730 V
     - 0.894 V
     - 0.164 V
     - 0.149
   * - ff_hot
     - 0.664 V
     - 0.847 V
     - 0.183 V
     - 0.141
   * - sf_cold
     - 0.680 V
     - 0.839 V
     - 0.159 V
     - 0.145
   * - fs_hot
     - 0.712 V
     - 0.898 V
     - 0.186 V
     - 0.169

The kick works the other way too, so the change to the 16 uA range steps
V_RWL down by the same amount. CK adds load on V_RWL, which lowers the
loop's second pole, but the loop keeps at least 77 degrees.

4 Figures
=========

The figures below come from the startup and stability benches on the
schematic at commit ef5edf9 (the replica is unchanged since), run at all
five corners in both ranges, and from the pattern bench at tt and fs_hot,
all without mismatch samples. The startup bench ramps the supply in one
range and then changes to the other, and the table names the range that
each event ends in.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Best
     - Worst
   * - V_RWL within 1 % after the supply ramp
     - 10 us, with G and I_INT
     - 0 us (ff_hot, 64 uA)
     - 0.75 us (ss_cold, 64 uA)
   * - V_RWL within 1 % after a RANGE change, 16 cells
     - 0.8 us
     - 0.030 us (fs_hot, 64 uA)
     - 0.386 us (sf_cold, 64 uA)
   * - Phase margin of the V_RWL loop, 0 and 16 cells
     - 60 deg
     - 91.5 deg (ss_cold, 16 uA)
     - 77.1 deg (ff_hot, 64 uA)
   * - Pattern errors (16 uA range, tt and fs_hot)
     - 0
     - 0
     - 0

The supply current of the replica, with IREF counted at its nominal 16 uA,
is 25.2 uA (16 uA range) and 25.4 uA (64 uA range) at tt, against a budget
of 26 uA at 1.2 V, and at most 26.1 uA at ff_hot and 1.3 V (replica_check,
schematic, commit 08b4b75). The start-up takes about 0.35 uA of it at tt, in
the crude current and the comparator tail.
