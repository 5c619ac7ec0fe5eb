* ---------------------------------------------------------------------------
* noise.sp  input-referred noise of the mirrored current
* ---------------------------------------------------------------------------
.include ../cells/spice/beryl_mirror.sp

.param iu = {range64 ? 4u : 1u}

* Supplies and references
vdd   vdd   0 {vdd}
vfref vfref 0 {vdd-0.18}
ibias vdd   nbias 2u
xnb   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Control
* QRST is held closed because G has no operating point once it floats. The
* servo then also acts below its 60 kHz crossover, so the figure is an estimate.
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 {vdd}
rqrst  qrstin  qrst 1k

* Eleven cells and the standing ports
icells rbl 0 dc {15*iu} ac 1
rcells rbl 0 10meg
ccells rbl 0 0.2p

* Integrator node held, its current sensed as a voltage
vint  out   0 0.5
hsense sense 0 vint 1

xdut rbl out vfref nbias qrst range vdd 0 beryl_mirror

.control
set num_threads=1
noise v(sense) icells dec 20 1 1g
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
