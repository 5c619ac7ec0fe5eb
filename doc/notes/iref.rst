.. ---------------------------------------------------------------------------
.. iref.rst  compliance of the IREF pin
.. ---------------------------------------------------------------------------

===================
IREF pin compliance
===================

1 Operation
===========

The replica sinks the whole IREF current through 16 replica read ports in
the 16 uA range and 4 in the 64 uA range. Its OTA moves V_RWL until the pin
sits at the V_F reference, so in regulation the pin voltage is VDD - V_F,
the drain level of the cells on the bitline. Full scale is referred to the
current that enters the pin, so the source may deliver less or more than
16 uA at that voltage without any error in the unit current. The source must
work with about 0.15 V between VDD and its output.

The kit source of the benches (a 16 uA reference into a W=200 L=4 pfet
diode, mirrored into a 2 % wider pfet) delivers 15.88 to 15.99 uA at that
headroom, with an output resistance of 0.17 to 0.31 MOhm. Start-up needs no
particular pin voltage, because the replica senses the pin against the V_F
reference and never needs the pin above VDD.

2 Figures
=========

The table below gives the pin in regulation with the kit source, and the
range over which full scale holds. Full scale holds where the unit current
stays within 0.25 % of the pin current divided by the number of ports,
which is the unit current budget of the full-scale slope. Every figure
comes from the replica_check bench on the schematic (``signoff sim
benches/checks.toml replica_check --corner C --at range64=R``), one nominal
run a corner and range with no mismatch samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Pin voltage
     - VDD - pin
     - Kit source current
     - Kit source output resistance
     - Pin range for full scale
     - Smallest source resistance
   * - tt
     - 16 uA
     - 1.025 V
     - 0.175 V
     - 15.98 uA
     - 306 kOhm
     - 0.54 V to VDD
     - 10 kOhm
   * - ss_cold
     - 16 uA
     - 0.929 V
     - 0.171 V
     - 15.97 uA
     - 307 kOhm
     - 0.41 V to VDD
     - 10 kOhm
   * - ff_hot
     - 16 uA
     - 1.120 V
     - 0.180 V
     - 15.99 uA
     - 288 kOhm
     - 0.72 to 1.29 V
     - 10 kOhm
   * - sf_cold
     - 16 uA
     - 0.942 V
     - 0.158 V
     - 15.92 uA
     - 224 kOhm
     - 0.50 V to VDD
     - 1 kOhm
   * - fs_hot
     - 16 uA
     - 0.928 V
     - 0.172 V
     - 15.95 uA
     - 241 kOhm
     - 0.44 V to VDD
     - 10 kOhm
   * - tt
     - 64 uA
     - 1.027 V
     - 0.173 V
     - 15.98 uA
     - 291 kOhm
     - 0.52 V to VDD
     - 1 kOhm
   * - ss_cold
     - 64 uA
     - 0.932 V
     - 0.168 V
     - 15.96 uA
     - 283 kOhm
     - 0.53 V to VDD
     - 1 kOhm
   * - ff_hot
     - 64 uA
     - 1.123 V
     - 0.177 V
     - 15.97 uA
     - 269 kOhm
     - 0.63 V to VDD
     - 1 kOhm
   * - sf_cold
     - 64 uA
     - 0.945 V
     - 0.155 V
     - 15.90 uA
     - 207 kOhm
     - 0.48 V to VDD
     - 1 kOhm
   * - fs_hot
     - 64 uA
     - 0.941 V
     - 0.159 V
     - 15.88 uA
     - 172 kOhm
     - 0.65 V to VDD
     - 1 kOhm

Over all corners and both ranges, full scale therefore holds for a pin
voltage from 0.72 V up to VDD - 0.01 V and for any source resistance of at
least 10 kOhm. The pin in regulation lies 0.155 to 0.180 V below VDD.

3 Measurement
=============

The bench holds both bitlines at VDD - 0.18 V, one under an array with every
row active and one under an array with none, so each operating point gives
the unit current as their difference over 16. The figures are taken in
three steps:

- Regulation: the kit source feeds the pin. The kit source's output
  resistance comes from a second copy whose output is forced to the pin
  voltage and to 10 mV below it.
- Pin voltage range: an ideal 16 uA source feeds the pin and the V_F
  reference is forced from a bench source through 1 Ohm, so the loop holds
  the pin at the forced level while the cells stay at VDD - 0.18 V. The
  forced level is swept from 0.3 V to VDD in 20 mV steps.
- Source resistance: an ideal 16 uA source feeds the pin with a resistor
  across it that returns to the pin's regulation voltage, so the resistor
  changes the impedance of the source and not its current. The resistor is
  stepped from 1 GOhm down to 1 kOhm by decades.

The bench runs outside CI through benches/checks.toml, which includes
signoff/beryl.toml and adds the single-block design checks.
