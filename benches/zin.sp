* ---------------------------------------------------------------------------
* zin.sp  bitline input impedance of the mirror, QRST open
* ---------------------------------------------------------------------------
.include frontend.inc

* Zero cells until 2 us, then 16 cells with QRST asserted for SETTLE, then a
* 100 kHz test current of 0.5 uA on top of the array's current with QRST open.
.param tstep   = 2u
.param tsettle = 0.8u
.param tsine   = 3u

* Supplies and control, 1 ns edges through 1 kOhm
vdd    vdd     0 {vdd}
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 pwl(0 {vdd} {tstep+tsettle} {vdd} {tstep+tsettle+1n} 0)
rqrst  qrstin  qrst 1k

* Activations, every row together
vact   act_s   0 pwl(0 0 {tstep+10n} 0 {tstep+11n} {vdd})
.include activations.inc

* Test current
* The test runs in a transient because G floats once QRST opens, and an
* operating point with it open finds G wherever the gate leakage leaves it.
itest  rbl 0 sin(0 0.5u 100k {tsine})

* Integrator node held mid-window
vint out 0 0.5

.control
set num_threads=1
save vdd rbl out
tran 10n 25u 0 20n

let t_release = 2.8u
meas tran rbl_release find v(rbl) at=$&t_release
let vf_release_v = v(vdd)[0] - rbl_release
echo "vf_release_v = $&vf_release_v"

let vin = v(rbl)
meas tran first  avg vin from=5u to=15u
meas tran second avg vin from=15u to=25u
let vf_read_v = v(vdd)[0] - (first + second) / 2
meas tran vint_read_v avg v(out) from=5u to=25u
echo "vf_read_v = $&vf_read_v"
echo "vint_read_v = $&vint_read_v"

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
