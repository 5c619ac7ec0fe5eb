.. ---------------------------------------------------------------------------
.. flow.rst  stock OpenROAD flow of the sequencer
.. ---------------------------------------------------------------------------

Sequencer flow
==============

1 Flow
------

``python3 -m beryl.flow`` runs the stock OpenROAD flow of the installed
flow scripts on ``rtl/beryl_seq.sv`` for sky130hd, from synthesis to the
routed and filled layout, with the settings in ``flow/config.mk`` and the
constraints in ``flow/beryl_seq.sdc``. It then reads the final database in
OpenROAD with both Liberty corners (``flow/slack.tcl``) and prints the worst
setup and hold slack over them, and the routing violations that the
detailed router left. The sign-off configuration runs it as the command
bench flow, once, since no analog corner bears on it.

The settings are listed below.

======================  ==================================================
Setting                 Value
======================  ==================================================
Clock                   clk, 100 ns, 0.2 ns uncertainty
Inputs                  60 ns at most, 0 ns at least after the clock edge
Outputs                 20 ns at most, 0 ns at least, 10 fF
Derate                  0.95 early, 1.05 late, cells and nets
Slow corner             sky130_fd_sc_hd ss, 1.28 V, -40 C
Fast corner             sky130_fd_sc_hd ff, 1.95 V, -40 C
Utilisation             30 %, placement density 0.6
Synthesis               -noabc
Seed                    OR_SEED = 1
Cores                   one
======================  ==================================================

DEC is the comparator's latched decision, which settles within the high
half of the clock, and the user inputs change away from the rising edge,
so 60 % of the period is given to the inputs.

2 Limits of the check
---------------------

The kit's slowest Liberty is 1.28 V at -40 C, above the column's 1.1 V
supply, so the slow corner is the kit's nearest and not the column's. The
parasitics come from one OpenRCX extraction at the flow's nominal rules and
are read at both corners. At 10 MHz the setup slack is tens of nanoseconds,
so neither limit moves the verdict, but both are noted here.
