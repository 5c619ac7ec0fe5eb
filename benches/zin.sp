* ---------------------------------------------------------------------------
* zin.sp  bitline input impedance of the mirror, QRST open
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

* Sixteen cells and the standing ports, with a 100 kHz test current of 0.5 uA
* The test runs in a transient because G floats once QRST opens, and an
* operating point with it open finds G wherever the gate leakage leaves it.
icells rbl 0 sin({20*iu} 0.5u 100k 3u)
rcells rbl 0 10meg
ccells rbl 0 0.2p

vint out 0 0.5

xdut rbl out vfref nbias qrst range vdd 0 beryl_mirror

.control
set num_threads=1
tran 10n 25u
let vin = v(rbl)
meas tran first  avg vin from=5u to=15u
meas tran second avg vin from=15u to=25u

* The mean comes off first, because the bitline's 1 V of DC times the sine
* does not average to zero exactly on the uneven time points.
let vac  = vin - (first + second) / 2
let vsin = vac * sin(2 * pi * 100k * (time - 3u))
let vcos = vac * cos(2 * pi * 100k * (time - 3u))
meas tran in_phase   avg vsin from=5u to=25u
meas tran quadrature avg vcos from=5u to=25u
let zin_ohm = 2 * sqrt(in_phase^2 + quadrature^2) / 0.5u
echo "zin_ohm = $&zin_ohm"
.endc
.end
