* ---------------------------------------------------------------------------
* fullscale.sp  full-scale mirrored current, 0 and 16 cells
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

* Bitline cells, zero then sixteen on top of the four standing ports
bcells rbl 0 i = {iu} * (4 + 16 * min(1, floor(time / tstep)))
rcells rbl 0 10meg
ccells rbl 0 0.2p

* Integrator node held mid-window
vint out 0 0.5

xdut rbl out vfref nbias qrst range vdd 0 beryl_mirror

.control
set num_threads=1
tran 5n 4u
let iout = i(vint)
meas tran i_zero avg iout from=1.2u to=1.9u
meas tran i_full avg iout from=3.2u to=3.9u
let fs_error_pct = 100 * ((i_full - i_zero) / 16u - 1)
echo "fs_error_pct = $&fs_error_pct"
.endc
.end
