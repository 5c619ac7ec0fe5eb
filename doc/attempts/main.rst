.. ---------------------------------------------------------------------------
.. main.rst  attempts on the 11-cell code at every corner
.. ---------------------------------------------------------------------------

Row main at ss_cold, 16 uA range
================================

The row holds the code of 11 cells within 9 to 13 LSB (COUNT 65 to 85) at
every corner. Every figure below comes from the convert bench on the
schematic, one run, no mismatch samples. Each command was run from the
project's root.

1 C_PK centred on the column at tt
----------------------------------

C_INT of 81.6 pF, V_RST 22.5 mV under V_TH, C_PK of 29.65 x 29.65 um
(74.4 counts at tt with the column's own current), dump loop with a 3.6 pF
Miller capacitor and 80 kOhm.

::

   signoff sim signoff/beryl.toml convert --corner ss_cold --at range64=0 --out RUN -j 1

COUNT 64, 8.8 LSB. C_INT was 14.0 mV above V_RST at the release and V_F
was 0.134 V. At tt both ranges read COUNT 74 (10.8 LSB), and ff_hot in the
64 uA range read COUNT 84 (12.8 LSB).

2 Dump loop zero moved up
-------------------------

As attempt 1 with R_Z at 60 kOhm, to settle C_INT faster after the range
change.

::

   signoff sim signoff/beryl.toml convert --corner ss_cold --at range64=0 --out RUN -j 1

COUNT 64, 8.8 LSB. The release error stayed at 14.0 mV, so R_Z went back
to 80 kOhm and the reset switch was widened from 40 to 160 um (failure
note: C_INT reset switch at ss_cold). With that switch the same command
gave COUNT 64 again, with a release error of -1.0 mV and V_F of 0.183 V,
and ff_hot in the 64 uA range gave COUNT 84.

3 C_PK 1.2 % smaller
--------------------

As attempt 2 with the wide reset switch, and C_PK of 29.47 x 29.47 um,
which moves every count up by 1.2 %.

::

   signoff sim signoff/beryl.toml convert --corner ss_cold --at range64=0 --out RUN -j 1
   signoff sim signoff/beryl.toml convert --corner ff_hot --at range64=1 --out RUN -j 1

COUNT 64 at ss_cold in the 16 uA range (8.8 LSB) and COUNT 85 at ff_hot in
the 64 uA range (13.0 LSB, on the limit). The ss_cold count did not move,
so x there was still under 65, and ff_hot had no room left. C_PK went
back to 29.65 x 29.65 um, which holds the centre at tt.

Analysis
--------

The MIM corner moves C_PK by +12.1 % and -11.8 % (kit values, design note
on the error budget), which alone takes the count from x = 74.4 at tt to
66.3 at ss_cold and 84.4 at ff_hot. Rounding puts COUNT in
[x - 0.59, x + 1), so the window of 65 to 85 leaves 1.1 counts at ss_cold
and 0.6 count at ff_hot for every other term. The integrator current at
ss_cold in the 16 uA range is about 3 % under its tt value (stability
bench, 18.794 uA against 19.425 uA at 20 uA), and in the 64 uA range at
ff_hot about 3 % over it (20.215 against 19.588 uA). The ratio of the two
MIM corners is 1.271, and with those current terms the span that the code
must hold is 1.271 x 1.032 / 0.967 = 1.356, against the 85.99 / 65 =
1.323 that the row allows. No value of C_PK can then hold both corners,
and no change in the integrator moves the current. The row needs the
mirror and replica to keep the integrator current within about 0.6 % of
tt at every corner, which is the rule that the mirror's redesign works to.
