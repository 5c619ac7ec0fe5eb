startup: supply ramp with reset held, 16 cells at the first START, then a range change
* ---------------------------------------------------------------------------
* startup.sp  bias and mirror settling after power-up and RANGE
* ---------------------------------------------------------------------------
.include sequence.inc
.include iref_source.inc
.include ../cells/spice/beryl_array.sp
.include ../cells/spice/beryl_mirror.sp
.include ../cells/spice/beryl_backend.sp

* The supply ramps in the range opposite to {range64}, and RANGE steps into
* {range64} at 20 us, so range64 = 0 runs the 64 to 16 uA step that briefly
* sends 80 uA to the held integrator.
.param first    = {1 - range64}
.param tramp    = 1u
.param tedge    = 20u
.param tstop    = 40u

* ---------------------------------------------------------------------------
* Supplies and bench references
* ---------------------------------------------------------------------------
vdd    vdd      0 pwl(0 0 {tramp} {vdd})
vrefin vrefin   0 pwl(0 0 {tramp} 0.9)
rref   vrefin   vref 100
iiref  iref_gate 0 pwl(0 0 {tramp} 16u)
xiref  iref iref_gate vdd iref_source

* ---------------------------------------------------------------------------
* Sequencer levels, reset held
* ---------------------------------------------------------------------------
vhigh  high     0 pwl(0 0 {tramp} {vdd})
vlow   low      0 0
rqrst  high     qrst      1k
rrst   high     rst_int   1k
rintg  low      integrate 1k
rclk   low      clk       1k

vrange range_source 0 pwl(0 0 {tramp} {first*vdd} {tedge} {first*vdd} {tedge+1n} {range64*vdd})
rrange range_source range 1k

* ---------------------------------------------------------------------------
* Array contents and activations
* ---------------------------------------------------------------------------
* Every row is written to 1 during the ramp, and WWL falls 20 ns after it.
vwwl   wwl_source  0 pwl(0 0 {tramp} {vdd} {tramp+20n} {vdd} {tramp+21n} 0)
rwwl   wwl_source  wwl  1k
vwbl   wbl_source  0 pwl(0 0 {tramp} {vdd})
rwbl   wbl_source  wbl  1k
vwblb  wblb_source 0 0
rwblb  wblb_source wblb 1k

* The sequencer holds its activations at zero while RST_N is low, so the
* cells draw no read current during the ramp. All 16 arrive at the first
* START that can take them, tfirst after the ramp ends, before the bias is
* up: the worst state that the column can reach there.
.param tact = {tramp + tfirst}
vact   act_on 0 pwl(0 0 {tact} 0 {tact+1n} {vdd})
ract0  act_on act0  1k
ract1  act_on act1  1k
ract2  act_on act2  1k
ract3  act_on act3  1k
ract4  act_on act4  1k
ract5  act_on act5  1k
ract6  act_on act6  1k
ract7  act_on act7  1k
ract8  act_on act8  1k
ract9  act_on act9  1k
ract10 act_on act10 1k
ract11 act_on act11 1k
ract12 act_on act12 1k
ract13 act_on act13 1k
ract14 act_on act14 1k
ract15 act_on act15 1k

* ---------------------------------------------------------------------------
* Column, as beryl_column with an ammeter in IOUT
* ---------------------------------------------------------------------------
xbuf_clk   clk       0 0 vdd vdd clk_b       sky130_fd_sc_hd__buf_2
xbuf_qrst  qrst      0 0 vdd vdd qrst_b      sky130_fd_sc_hd__buf_2
xbuf_rst   rst_int   0 0 vdd vdd rst_int_b   sky130_fd_sc_hd__buf_2
xbuf_int   integrate 0 0 vdd vdd integrate_b sky130_fd_sc_hd__buf_2
xbuf_range range     0 0 vdd vdd range_b     sky130_fd_sc_hd__buf_2
xbuf_dec   dec_i     0 0 vdd vdd dec         sky130_fd_sc_hd__buf_2

xarray rbl vrwl
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wbl wblb vdd 0 beryl_array
xreplica iref range_b vrwl vfref nbias vdd 0 beryl_replica
xmirror  rbl iout_mirror vfref nbias qrst_b range_b vdd 0 beryl_mirror

viint  iout_mirror iout 0

xbackend iout vref clk_b integrate_b rst_int_b dec_i nbias vdd 0 beryl_backend

ciout  iout 0 60f
cdec   dec  0 5f

* ---------------------------------------------------------------------------
* Run and measurements
* ---------------------------------------------------------------------------
* Gear integration, because the trapezoidal rule rings from one time point
* to the next in the IOUT ammeter, which sits between two capacitive nodes.
.options method=gear

.control
set num_threads=1
save vdd range vrwl rbl xmirror.g viint#branch xbackend.v_int xbackend.v_rst xbackend.dump
+    xmirror.xcore.na xmirror.xcore.nb
tran 5n 40u 0 10n

let t_ramp  = 1u
let t_edge  = 20u
let t_stop  = 40u
let t_final = 0.5u
let iint    = i(viint)
let vg_drop = v(vdd) - v(xmirror.g)

* Final values
let ramp_final_from  = t_edge - t_final
let range_final_from = t_stop - t_final
meas tran ramp_vrwl  avg v(vrwl)  from=$&ramp_final_from  to=$&t_edge
meas tran ramp_drop  avg vg_drop  from=$&ramp_final_from  to=$&t_edge
meas tran ramp_iint  avg iint     from=$&ramp_final_from  to=$&t_edge
meas tran range_vrwl avg v(vrwl)  from=$&range_final_from to=$&t_stop
meas tran range_drop avg vg_drop  from=$&range_final_from to=$&t_stop
meas tran range_iint avg iint     from=$&range_final_from to=$&t_stop

* Bands
* G is held to 1 % of its final distance to VDD, the unit's source-gate
* drive, since the output current follows that and not G itself.
let ramp_window  = (time ge t_ramp) * (time lt t_edge)
let range_window = (time ge t_edge) * (time le t_stop)
let ramp_vrwl_out  = ramp_window  * (abs(v(vrwl) - ramp_vrwl)   gt 0.01 * abs(ramp_vrwl))
let ramp_g_out     = ramp_window  * (abs(vg_drop - ramp_drop)   gt 0.01 * abs(ramp_drop))
let ramp_iint_out  = ramp_window  * (abs(iint - ramp_iint)      gt 0.01 * abs(ramp_iint))
let range_vrwl_out = range_window * (abs(v(vrwl) - range_vrwl)  gt 0.01 * abs(range_vrwl))
let range_g_out    = range_window * (abs(vg_drop - range_drop)  gt 0.01 * abs(range_drop))
let range_iint_out = range_window * (abs(iint - range_iint)     gt 0.01 * abs(range_iint))

* Last sample outside each band, as a time after its event
let ramp_vrwl_settle_us  = max(0, vecmax(ramp_vrwl_out  * time) - t_ramp) * 1e6
let ramp_g_settle_us     = max(0, vecmax(ramp_g_out     * time) - t_ramp) * 1e6
let ramp_iint_settle_us  = max(0, vecmax(ramp_iint_out  * time) - t_ramp) * 1e6
let range_vrwl_settle_us = max(0, vecmax(range_vrwl_out * time) - t_edge) * 1e6
let range_g_settle_us    = max(0, vecmax(range_g_out    * time) - t_edge) * 1e6
let range_iint_settle_us = max(0, vecmax(range_iint_out * time) - t_edge) * 1e6

let ramp_settle_us  = max(ramp_vrwl_settle_us, max(ramp_g_settle_us, ramp_iint_settle_us))
let range_settle_us = max(range_vrwl_settle_us, max(range_g_settle_us, range_iint_settle_us))

* A signal still outside its band over the averaging interval has no final
* value, so its event is given the whole window, which fails the limit.
let ramp_open  = ramp_settle_us  gt (t_edge - t_ramp - t_final) * 1e6
let range_open = range_settle_us gt (t_stop - t_edge - t_final) * 1e6
if ramp_open
  echo "not settled within the window after the ramp"
  let ramp_settle_us = (t_edge - t_ramp) * 1e6
end
if range_open
  echo "not settled within the window after the RANGE edge"
  let range_settle_us = (t_stop - t_edge) * 1e6
  let range_vrwl_settle_us = max(range_vrwl_settle_us, (range_vrwl_settle_us gt (t_stop - t_edge - t_final) * 1e6) * range_settle_us)
  let range_iint_settle_us = max(range_iint_settle_us, (range_iint_settle_us gt (t_stop - t_edge - t_final) * 1e6) * range_settle_us)
end
let settle_us = max(ramp_settle_us, range_settle_us)

* Held integrator node at the end of SETTLE
let t_check = t_edge + tsettle
meas tran vint_check find v(xbackend.v_int) at=$&t_check
meas tran vrst_check find v(xbackend.v_rst) at=$&t_check
let range_vint_error_v = vint_check - vrst_check

* Context for a failure
let vint_error = v(xbackend.v_int) - v(xbackend.v_rst)
meas tran range_vint_peak_v max vint_error from=$&t_edge to=$&t_stop
meas tran range_iint_peak  max iint       from=$&t_edge to=$&t_stop
meas tran rbl_check        find v(rbl)    at=$&t_check
let range_iint_peak_ua = range_iint_peak * 1e6
let range_vf_v         = vecmax(v(vdd)) - rbl_check
let ramp_iint_ua       = ramp_iint * 1e6
let range_iint_ua      = range_iint * 1e6

echo "ramp_vrwl_settle_us = $&ramp_vrwl_settle_us"
echo "ramp_g_settle_us = $&ramp_g_settle_us"
echo "ramp_iint_settle_us = $&ramp_iint_settle_us"
echo "range_g_settle_us = $&range_g_settle_us"
echo "ramp_iint_ua = $&ramp_iint_ua"
echo "range_iint_ua = $&range_iint_ua"
echo "range_iint_peak_ua = $&range_iint_peak_ua"
echo "range_vint_peak_v = $&range_vint_peak_v"
echo "range_vf_v = $&range_vf_v"

echo "ramp_settle_us = $&ramp_settle_us"
echo "range_settle_us = $&range_settle_us"
echo "range_vrwl_settle_us = $&range_vrwl_settle_us"
echo "range_iint_settle_us = $&range_iint_settle_us"
echo "range_vint_error_v = $&range_vint_error_v"
echo "settle_us = $&settle_us"

* Largest forward bias of the well's junctions, ramp and range change
* The units' sources sit at VDD and the output drains at NA and NB, all
* p+ in the RBL well.
let fwd_vdd = v(vdd) - v(rbl)
let fwd_na  = v(xmirror.xcore.na) - v(rbl)
let fwd_nb  = v(xmirror.xcore.nb) - v(rbl)
let vfwd_startup_v = max(vecmax(fwd_vdd), max(vecmax(fwd_na), vecmax(fwd_nb)))
echo "vfwd_startup_v = $&vfwd_startup_v"
.endc
.end
