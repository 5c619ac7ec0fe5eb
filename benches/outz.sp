* ---------------------------------------------------------------------------
* outz.sp  mirrored current over the integrator window
* ---------------------------------------------------------------------------
.include ../cells/spice/beryl_mirror.sp

.param iu = {range64 ? 4u : 1u}

* Supplies and references
vdd   vdd   0 {vdd}
vfref vfref 0 {vdd-0.18}
ibias vdd   nbias 2u
xnb   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Control, QRST released after 2 us
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rqrst  qrstin  qrst 1k

* Sixteen cells and the standing ports
icells rbl 0 {20*iu}
rcells rbl 0 10meg
ccells rbl 0 0.2p

* Integrator node stepped 0.3, 0.5, 0.7 V through 1 kOhm, 1 us a step
vint  vintin 0 pwl(0 0.5 2.5u 0.5 2.51u 0.3 3.5u 0.3 3.51u 0.5 4.5u 0.5 4.51u 0.7 5.5u 0.7)
rint  vintin out 1k

xdut rbl out vfref nbias qrst range vdd 0 beryl_mirror

.control
set num_threads=1
tran 2n 5.5u
let iout = i(vint)
meas tran i_low  avg iout from=3.2u to=3.5u
meas tran i_mid  avg iout from=4.2u to=4.5u
meas tran i_high avg iout from=5.2u to=5.5u
let span = abs(i_low - i_high)
let iout_change_pct = 100 * span / i_mid
echo "iout_change_pct = $&iout_change_pct"
.endc
.end
