* ---------------------------------------------------------------------------
* beryl_mirror.sp  QFG mirror with well servo, clamp and range switch
* ---------------------------------------------------------------------------

.subckt beryl_mirror RBL OUT VFREF NBIAS QRST RANGE VDD VSS

* Core, servo and cascode bias
* The servo's replica MCR makes the cascode level on CBREF, and the buffer
* copies it onto the 16 pF of cascode gate, sensing at the core.
xcore  RBL G SRV QRSTB CB OUT OUTB VDD beryl_mirror_core
xservo RBL VFREF NBIAS SRV G CBREF VDD VSS QRST QRSTB beryl_well_servo
xcbias CBREF CB CB NBIAS VDD VSS beryl_cascode_bias

* QRST switch beside the core's own
* At ss_cold G sits near 0.6 V, where the core's small pfet and a plain nfet
* leave about 100 kOhm between the servo and G. Both halves are wide and low
* threshold. At fs_hot the pfet still conducts with its gate at VDD, so the
* servo leaves SRV floating once QRST is released, and SRV moves with G.
xmqn SRV QRST G VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmqp SRV QRSTB G VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Control inverters
xinvq QRST VSS VSS VDD VDD QRSTB sky130_fd_sc_hd__inv_1
xinvr RANGE VSS VSS VDD VDD RANGEB sky130_fd_sc_hd__inv_1

* Range switch, three units join OUT in the 16 uA range
* With RANGE high OUTB floats up and its units stop, which costs no current.
* L=1 keeps the off pfet's leakage into OUT small at the hot corners. The
* nfet carries the three units' 15 uA at OUT up to 0.6 V with 1.1 V, slow
* and cold, where its body effect leaves it about 0.1 V of overdrive, so it
* is ten times as wide as a plain switch.
xmrp OUTB RANGE OUT VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmrn OUTB RANGEB OUT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Range kick
* A range change with the activations unchanged moves the G that the servo
* must find by about 75 mV, but the change that also takes 0 cells at
* 64 uA to 16 cells at 16 uA hardly moves it, and a full kick then costs
* charge in that conversion. RANGEB steps G by about 15 mV, which keeps the
* memory of every largest step under 0.12 LSB at ss_cold and tt.
xck G RANGEB sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1


* Wire loads, estimated
* The core is drawn, so RBL and G carry their extracted capacitance. These
* are the wires from the core to the servo, the range switch and the
* integrator, which are not drawn yet.
csrv   SRV   VSS 20f
ccbref CBREF VSS 20f
ccb    CB    VSS 30f
coutb  OUTB  VSS 40f
cout   OUT   VSS 50f

.ends beryl_mirror
