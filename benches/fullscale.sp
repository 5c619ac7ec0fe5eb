* ---------------------------------------------------------------------------
* fullscale.sp  full-scale mirrored current after the largest steps
* ---------------------------------------------------------------------------
.include frontend.inc

* The column starts with 16 cells in the other range. Each period asserts
* QRST for SETTLE, changes RANGE and the activations 10 ns later, and reads
* the integrator current with QRST open.
*
*   period  range  cells  step
*   0       this   0      16 to 0 with a range change
*   1       this   16     0 to 16
*   2       this   0      16 to 0
*   3       other  0      range change only
*   4       this   16     0 to 16 with a range change
.param other   = {1 - range64}
.param tinit   = 2u
.param tstep   = 2u
.param tsettle = 0.8u
.param tlead   = 10n
.func  tk(k) {tinit + k*tstep + tlead}

* Supplies and control, 1 ns edges through 1 kOhm
vdd    vdd     0 {vdd}
vrange rangein 0 pwl(0 {other*vdd} {tk(0)} {other*vdd} {tk(0)+1n} {range64*vdd}
+                    {tk(3)} {range64*vdd} {tk(3)+1n} {other*vdd} {tk(4)} {other*vdd} {tk(4)+1n} {range64*vdd})
rrange rangein range 1k
vqrst  qrstin  0 pulse({vdd} 0 {tinit+tsettle} 1n 1n {tstep-tsettle-2n} {tstep})
rqrst  qrstin  qrst 1k

* Activations, every row together
vact   act_s   0 pwl(0 {vdd} {tk(0)} {vdd} {tk(0)+1n} 0 {tk(1)} 0 {tk(1)+1n} {vdd}
+                    {tk(2)} {vdd} {tk(2)+1n} 0 {tk(4)} 0 {tk(4)+1n} {vdd})
.include activations.inc

* Integrator node held mid-window
vint out 0 0.5

.control
set num_threads=1
save vdd rbl out vint#branch v.xiref.vpin#branch
tran 5n 12u 0 10n

let tinit   = 2u
let tstep   = 2u
let tsettle = 0.8u
let iout    = i(vint)
let current = vector(5)

* Readings, with V_F at the release of QRST and V_INT during the read
let period = 0
while period <= 4
  let t_release = tinit + period*tstep + tsettle
  let t1 = tinit + period*tstep + 1.2u
  let t2 = tinit + period*tstep + 1.9u
  meas tran icell avg iout from=$&t1 to=$&t2
  meas tran rbl_release find v(rbl) at=$&t_release
  meas tran vint_read avg v(out) from=$&t1 to=$&t2
  let current[period] = icell
  let vf = v(vdd)[0] - rbl_release
  if period = 3
    echo "vf_release_v = $&vf"
  else
    echo "vf_step_release_v = $&vf"
  end
  echo "vint_read_v = $&vint_read"
  let period = period + 1
end

* Full scale against the current that enters IREF
* IREF is read in periods 1 and 2, where RANGE has stood still for a period,
* so a slow replica after a range change shows as an error and not as a
* smaller reference.
let t1 = tinit + tstep + 1.2u
let t2 = tinit + 2*tstep + 1.9u
meas tran iref_in avg i(v.xiref.vpin) from=$&t1 to=$&t2
let same_range   = 100 * ((current[1] - current[2]) / iref_in - 1)
let range_change = 100 * ((current[4] - current[0]) / iref_in - 1)
let fs_error_pct = same_range
if abs(range_change) > abs(same_range)
  let fs_error_pct = range_change
end
let iref_ua = iref_in * 1e6
echo "iref_ua = $&iref_ua"
echo "fs_same_range_pct = $&same_range"
echo "fs_range_change_pct = $&range_change"
echo "fs_error_pct = $&fs_error_pct"
.endc
.end
