* ---------------------------------------------------------------------------
* iref_source.inc  kit pfet current source for the IREF pin
* ---------------------------------------------------------------------------
* The deck sinks its reference current from GATE. The output pfet works
* with about 0.18 V across it, because the IREF pin sits at VDD - V_F, and
* it is 2 % wider than the diode to make up for that, so 16.0 uA enters the
* pin at every corner. Full scale is referred to the current through vpin,
* which is the one that enters the pin.

.subckt iref_source IREF GATE VDD
xdiode GATE GATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xout   PIN  GATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=204.5 nf=20 ad=29.65 as=32.6 pd=210.3 ps=231.3
vpin   PIN  IREF 0
.ends iref_source
