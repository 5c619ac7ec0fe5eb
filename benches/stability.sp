* ---------------------------------------------------------------------------
* stability.sp  loop gain of every feedback amplifier
* ---------------------------------------------------------------------------
* Each loop is broken at a MOS gate, where a 1 GH choke keeps the operating
* point and a 1 F capacitor injects the test signal, so no load is lost.

.param iu = {range64 ? 4u : 1u}

* Supplies and references
vdd   vdd   0 {vdd}
vfref vfref 0 {vdd-0.18}
ibias vdd   nbias 2u
xnb   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vinj  inj   0 dc 0 ac 1

* ---------------------------------------------------------------------------
* Well servo at zero cells, QRST closed, broken at the servo input
* ---------------------------------------------------------------------------
xcore  rbl g srv 0 out outb vdd beryl_mirror_core
xservo rbls vfref nbias srv vdd 0 beryl_well_servo
lwell  rbl rbls 1e9
cwell  rbls inj 1
ibl    rbl 0 {4*iu}
rbl    rbl 0 10meg
cbl    rbl 0 2.2p
cg     g 0 50f
vint   out 0 0.5
routb  outb out {range64 ? 1e12 : 1}

.control
set num_threads=1
ac dec 20 1 1g

let loop = -v(rbl) / v(rbls)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac well_fc when loop_db=0 fall=1
meas ac well_phase find loop_phase at=well_fc
let pm_deg = 180 + well_phase
echo "pm_deg = $&pm_deg"
.endc
.end
