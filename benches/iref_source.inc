* ---------------------------------------------------------------------------
* iref_source.inc  kit pfet current source for the IREF pin
* ---------------------------------------------------------------------------
* The deck sinks its reference current from GATE. The output pfet works
* with about 0.18 V across it, because the IREF pin sits at VDD - V_F, so
* it delivers a little less than the reference. Full scale is referred to
* the current through vpin, which is the one that enters the pin.

.subckt iref_source IREF GATE VDD
xdiode GATE GATE VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xout   PIN  GATE VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=40 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
vpin   PIN  IREF 0
.ends iref_source
