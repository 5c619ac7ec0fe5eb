* ---------------------------------------------------------------------------
* sweep.sp  mirrored current against active cells, staircase
* ---------------------------------------------------------------------------
.include ../cells/spice/beryl_mirror.sp

.param iu     = {range64 ? 4u : 1u}
.param tstep  = 2u
.param tsettle = 0.8u

* Supplies and references
vdd   vdd   0 {vdd}
vfref vfref 0 {vdd-0.18}
ibias vdd   nbias 2u
xnb   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Control, 1 ns edges through 1 kOhm
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 pulse({vdd} 0 {tsettle} 1n 1n {tstep-tsettle-2n} {tstep})
rqrst  qrstin  qrst 1k

* Bitline cells, stepped k = 0 to 16 on top of the four standing ports
bcells rbl 0 i = {iu} * (4 + min(16, floor(time / tstep)))
rcells rbl 0 10meg
ccells rbl 0 0.2p

* Integrator node held mid-window
vint out 0 0.5

xdut rbl out vfref nbias qrst range vdd 0 beryl_mirror

.control
set num_threads=1
tran 5n 34u
let iout = i(vint)
let vfwd = v(vdd) - v(rbl)
meas tran vf_max max vfwd from=0.1u
let vfb = v(xdut.outb) - v(rbl)
meas tran vfb_max max vfb from=0.1u
let vfwd_v = max(vf_max, vfb_max)
echo "vfwd_v = $&vfwd_v"

let k = 0
echo "* k current" > sweep_current.txt
while k <= 16
  let t1 = k*2u + 1.2u
  let t2 = k*2u + 1.9u
  meas tran icell avg iout from=$&t1 to=$&t2
  echo "$&k $&icell" >> sweep_current.txt
  let k = k + 1
end
.endc
.end
