* ---------------------------------------------------------------------------
* fullscale.sp  static full scale and the memory of the largest steps
* ---------------------------------------------------------------------------
.include sequence.inc
.include frontend.inc

* Static readings are operating points of 16 and 0 cells in range64 with
* QRST asserted. Each transient then starts from the operating point of its
* first state and takes two steps into range64, as back-to-back
* conversions do: START changes RANGE and the activations, QRST opens after
* SETTLE, and it closes again one clock before the next START.
*
*   transient  first state          step 1                   step 2
*   rise       0 cells, other range 0 to 16, range change    16 to 0
*   fall       16 cells, other range 16 to 0, range change   0 to 16
*
* Each step runs for the whole INTEGRATE window, and the memory post fails
* when the current has not settled inside it.
.param other       = {1 - range64}
.param first_range = {other}
.param first_on    = 0
.param tspan       = {tintegrate}
.param tedge1      = {2*tclk}
.param tedge2      = {tedge1 + tsettle + tspan + tclk}
.param tend        = {tedge2 + tsettle + tspan}
.csparam tend        = {tend}
.csparam tspan       = {tspan}
.csparam range_this  = {range64}
.csparam range_other = {1 - range64}

* Supplies and control, 1 ns edges through 1 kOhm
vdd    vdd     0 {vdd}
vrange rangein 0 pwl(0 {first_range*vdd} {tedge1} {first_range*vdd} {tedge1+1n} {range64*vdd})
rrange rangein range 1k
vqrst  qrstin  0 pwl(0 {vdd} {tedge1+tsettle} {vdd} {tedge1+tsettle+1n} 0
+                    {tedge2-tclk} 0 {tedge2-tclk+1n} {vdd} {tedge2+tsettle} {vdd} {tedge2+tsettle+1n} 0)
rqrst  qrstin  qrst 1k

* Activations, every row together
vact   act_s   0 pwl(0 {first_on*vdd} {tedge1} {first_on*vdd} {tedge1+1n} {(1-first_on)*vdd}
+                    {tedge2} {(1-first_on)*vdd} {tedge2+1n} {first_on*vdd})
.include activations.inc

* Integrator node held mid-window
vint out 0 0.5

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* Static full scale
alterparam first_range = $&range_this
alterparam first_on = 1
reset
op
let i16 = i(vint)
let vf16 = v(vdd) - v(rbl)
let iref16 = i(v.xiref.vpin)
alterparam first_on = 0
reset
op
let i0 = i(vint)
let vf0 = v(vdd) - v(rbl)
let iref0 = i(v.xiref.vpin)
print op1.i16 op2.i0 op1.iref16 op2.iref0 op1.vf16 op2.vf0 range_this tintegrate > fullscale_static.txt
echo "vf_static_16_v = $&op1.vf16"
echo "vf_static_0_v = $&op2.vf0"
echo "vint_read_v = $&op2.v(out)"

* Largest steps
* Gear integration, because the trapezoidal rule rings in the current of
* vint by about 0.2 %, four times the settling band.
save vdd rbl qrst_b out vint#branch xmirror.xcore.na xmirror.xcore.nb
alterparam first_range = $&range_other
alterparam first_on = 0
reset
option method=gear
tran 5n $&tend 0 20n
wrdata fullscale_rise.txt i(vint) v(qrst_b) v(vdd) v(rbl) v(xmirror.xcore.na) v(xmirror.xcore.nb)
alterparam first_on = 1
reset
option method=gear
tran 5n $&tend 0 20n
wrdata fullscale_fall.txt i(vint) v(qrst_b) v(vdd) v(rbl) v(xmirror.xcore.na) v(xmirror.xcore.nb)
.endc
.end
