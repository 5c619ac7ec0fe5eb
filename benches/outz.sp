* ---------------------------------------------------------------------------
* outz.sp  mirrored current over the integrator window
* ---------------------------------------------------------------------------
.include sequence.inc
.include frontend.inc

* Zero cells until 2 us, then 16 cells with QRST asserted for SETTLE, then
* QRST open while V_INT steps through the window.
.param tstep   = 2u

* Supplies and control, 1 ns edges through 1 kOhm
vdd    vdd     0 {vdd}
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 pwl(0 {vdd} {tstep+tsettle} {vdd} {tstep+tsettle+1n} 0)
rqrst  qrstin  qrst 1k

* Activations, every row together
vact   act_s   0 pwl(0 0 {tstep+10n} 0 {tstep+11n} {vdd})
.include activations.inc

* Integrator node stepped 0.5, 0.3, 0.5, 0.7 V through 100 Ohm, 1 us a step
vint  vintin 0 pwl(0 0.5 3.5u 0.5 3.51u 0.3 4.5u 0.3 4.51u 0.5 5.5u 0.5 5.51u 0.7 6.5u 0.7)
rint  vintin out 100

.control
set num_threads=1
save vdd rbl out vint#branch
tran 2n 6.5u 0 10n

meas tran rbl_release find v(rbl) at=2.8u
let vf_release_v = v(vdd)[0] - rbl_release
echo "vf_release_v = $&vf_release_v"

let iout = i(vint)
meas tran i_low  avg iout from=4.2u to=4.5u
meas tran i_mid  avg iout from=5.2u to=5.5u
meas tran i_high avg iout from=6.2u to=6.5u
meas tran rbl_read avg v(rbl) from=4.2u to=6.5u
meas tran vint_low  avg v(out) from=4.2u to=4.5u
meas tran vint_high avg v(out) from=6.2u to=6.5u
let vf_read_v = v(vdd)[0] - rbl_read
echo "vf_read_v = $&vf_read_v"
echo "vint_read_v = $&vint_low"
echo "vint_read_v = $&vint_high"

let span = abs(i_low - i_high)
let iout_change_pct = 100 * span / i_mid
echo "iout_change_pct = $&iout_change_pct"
.endc
.end
