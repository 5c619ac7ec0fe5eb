* ---------------------------------------------------------------------------
* sweep.sp  mirrored current against active cells, staircase
* ---------------------------------------------------------------------------
.include sequence.inc
.include frontend.inc

* Period k starts with QRST asserted for SETTLE and the activations changed
* 10 ns later, then reads the integrator current with QRST open. Periods 0 to
* 16 hold k cells, period 17 drops to zero cells and period 18 returns to 16.
.param tinit   = 2u
.param tstep   = 2u
.param tlead   = 10n
.func  tk(k) {tinit + k*tstep + tlead}

* Supplies and control, 1 ns edges through 1 kOhm
vdd    vdd     0 {vdd}
vrange rangein 0 {range64*vdd}
rrange rangein range 1k
vqrst  qrstin  0 pulse({vdd} 0 {tinit+tsettle} 1n 1n {tstep-tsettle-2n} {tstep})
rqrst  qrstin  qrst 1k

* Activations
vact0  act0_s  0 pwl(0 0 {tk(1)} 0 {tk(1)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract0  act0_s  act0 1k
vact1  act1_s  0 pwl(0 0 {tk(2)} 0 {tk(2)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract1  act1_s  act1 1k
vact2  act2_s  0 pwl(0 0 {tk(3)} 0 {tk(3)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract2  act2_s  act2 1k
vact3  act3_s  0 pwl(0 0 {tk(4)} 0 {tk(4)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract3  act3_s  act3 1k
vact4  act4_s  0 pwl(0 0 {tk(5)} 0 {tk(5)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract4  act4_s  act4 1k
vact5  act5_s  0 pwl(0 0 {tk(6)} 0 {tk(6)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract5  act5_s  act5 1k
vact6  act6_s  0 pwl(0 0 {tk(7)} 0 {tk(7)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract6  act6_s  act6 1k
vact7  act7_s  0 pwl(0 0 {tk(8)} 0 {tk(8)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract7  act7_s  act7 1k
vact8  act8_s  0 pwl(0 0 {tk(9)} 0 {tk(9)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract8  act8_s  act8 1k
vact9  act9_s  0 pwl(0 0 {tk(10)} 0 {tk(10)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract9  act9_s  act9 1k
vact10 act10_s 0 pwl(0 0 {tk(11)} 0 {tk(11)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract10 act10_s act10 1k
vact11 act11_s 0 pwl(0 0 {tk(12)} 0 {tk(12)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract11 act11_s act11 1k
vact12 act12_s 0 pwl(0 0 {tk(13)} 0 {tk(13)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract12 act12_s act12 1k
vact13 act13_s 0 pwl(0 0 {tk(14)} 0 {tk(14)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract13 act13_s act13 1k
vact14 act14_s 0 pwl(0 0 {tk(15)} 0 {tk(15)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract14 act14_s act14 1k
vact15 act15_s 0 pwl(0 0 {tk(16)} 0 {tk(16)+1n} {vdd} {tk(17)} {vdd} {tk(17)+1n} 0 {tk(18)} 0 {tk(18)+1n} {vdd})
ract15 act15_s act15 1k

* Integrator node held mid-window
vint out 0 0.5

.control
set num_threads=1
save vdd rbl out iref vint#branch v.xiref.vpin#branch xmirror.xcore.na xmirror.xcore.nb
+    xmirror.xcore.net_11_71_0_5 xmirror.xcore.net_11_71_24_5 xmirror.xcore.net_11_71_48_5 xmirror.xcore.net_11_71_72_5
+    xmirror.xcore.net_146_17_0_5 xmirror.xcore.net_146_17_24_5 xmirror.xcore.net_146_17_48_5 xmirror.xcore.net_146_17_72_5
+    xmirror.xcore.net_213_4_0_5 xmirror.xcore.net_213_4_24_5 xmirror.xcore.net_213_4_48_5 xmirror.xcore.net_213_4_72_5
+    xmirror.xcore.net_78_94_0_5 xmirror.xcore.net_78_94_24_5 xmirror.xcore.net_78_94_48_5 xmirror.xcore.net_78_94_72_5
tran 5n 40u 0 10n

let tinit   = 2u
let tstep   = 2u
let iout    = i(vint)

* Forward bias of the p-diffusions in the RBL well, from the first step on
* VDD is the top halves' source, NA and NB the output units' drains, and
* the sixteen extracted mid nodes join the halves of the drawn units.
let vfwd = v(vdd) - v(rbl)
meas tran vfwd_vdd_v max vfwd from=$&tinit
let vfwd = v(xmirror.xcore.na) - v(rbl)
meas tran vfwd_na_v max vfwd from=$&tinit
let vfwd = v(xmirror.xcore.nb) - v(rbl)
meas tran vfwd_nb_v max vfwd from=$&tinit
let vfwd_mid_v = -1
foreach mid net_11_71_0_5 net_11_71_24_5 net_11_71_48_5 net_11_71_72_5 net_146_17_0_5 net_146_17_24_5 net_146_17_48_5 net_146_17_72_5 net_213_4_0_5 net_213_4_24_5 net_213_4_48_5 net_213_4_72_5 net_78_94_0_5 net_78_94_24_5 net_78_94_48_5 net_78_94_72_5
  let vfwd = v(xmirror.xcore.$mid) - v(rbl)
  meas tran vfwd_one max vfwd from=$&tinit
  let vfwd_mid_v = max(vfwd_mid_v, vfwd_one)
end
let vfwd_v = max(max(vfwd_vdd_v, vfwd_na_v), max(vfwd_nb_v, vfwd_mid_v))
echo "vfwd_mid_v = $&vfwd_mid_v"
echo "vfwd_v = $&vfwd_v"

* Readings
echo "* k current" > sweep_current.txt
let period = 0
while period <= 18
  let t_release = tinit + period*tstep + tsettle
  let t1 = t_release + 0.4u
  let t2 = t_release + 1.1u
  meas tran icell avg iout from=$&t1 to=$&t2
  meas tran rbl_release find v(rbl) at=$&t_release
  meas tran vint_read avg v(out) from=$&t1 to=$&t2
  let vf_release_v = v(vdd)[0] - rbl_release
  echo "vf_release_v = $&vf_release_v"
  echo "vint_read_v = $&vint_read"
  if period <= 16
    echo "$&period $&icell" >> sweep_current.txt
  end
  if period = 17
    let i_zero_after_full = icell
  end
  if period = 18
    let i_full_after_zero = icell
  end
  let period = period + 1
end

* Full scale of the two large steps, against the current that enters IREF
meas tran iref_in avg i(v.xiref.vpin) from=$&tinit to=40u
let step_fs_error_pct = 100 * ((i_full_after_zero - i_zero_after_full) / iref_in - 1)
let iref_ua = iref_in * 1e6
echo "iref_ua = $&iref_ua"
echo "step_fs_error_pct = $&step_fs_error_pct"
.endc
.end
