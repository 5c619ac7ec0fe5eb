stability: loop gain of the well, V_RWL, dump and cascode bias loops
* ---------------------------------------------------------------------------
* stability.sp  loop gain of the column's loops in IDLE
* ---------------------------------------------------------------------------
.include iref_source.inc
.include ../cells/spice/beryl_array.sp
.include ../cells/spice/beryl_phase.sp

* ---------------------------------------------------------------------------
* Supplies and bench sources
* ---------------------------------------------------------------------------
vdd     vdd     0 {vdd}
iiref  iref_gate 0 16u
xiref  iref iref_gate vdd iref_source
vvref   vref_s  0 0.9
rvref   vref_s  vref 100

* Idle: QRST and RST_INT asserted, clock low
vctl_hi ctl_hi  0 {vdd}
vctl_lo ctl_lo  0 0
rqrst   ctl_hi  qrst 1k
rrst    ctl_hi  rst_int 1k
rclk    ctl_lo  clk 1k
rint    ctl_lo  integrate 1k
vrange  range_s 0 {range64*vdd}
rrange  range_s range 1k

* Every row holds a 1, activations stepped from 0 to 16 below
* WWL stays asserted with WBL high, because an operating point leaves the
* latches at their metastable point and ignores a nodeset. The write port
* carries no current in that state.
vact    act_s   0 0
ract    act_s   act 1k
rwwl    ctl_hi  wwl 1k
rwbl    ctl_hi  wbl 1k
rwblb   ctl_lo  wblb 1k

* ---------------------------------------------------------------------------
* Column, as beryl_column with four loop breaks
* ---------------------------------------------------------------------------
xbuf_clk   clk       0 0 vdd vdd clk_b       sky130_fd_sc_hd__buf_2
xbuf_qrst  qrst      0 0 vdd vdd qrst_b      sky130_fd_sc_hd__buf_2
xbuf_rst   rst_int   0 0 vdd vdd rst_int_b   sky130_fd_sc_hd__buf_2
xbuf_int   integrate 0 0 vdd vdd integrate_b sky130_fd_sc_hd__buf_2
xbuf_range range     0 0 vdd vdd range_b     sky130_fd_sc_hd__buf_2

xarray rbl vrwl act act act act act act act act act act act act act act act act
+      wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+      wbl wblb vdd 0 beryl_array
xreplica iref range_b vrwl vfref nbias vdd 0 beryl_replica

* Mirror, as beryl_mirror
* The servo's RBL input and the cascode bias's sense input are their own
* nodes, so the well and cascode bias loops can be cut at the gates of their
* input devices.
xcore   rbl g srv qrstbar cb iout_m outb vdd beryl_mirror_core
xservo  rbl_servo vfref nbias srv g cbref vdd 0 qrst_b qrstbar beryl_well_servo
xcbias  cbref cb_sense cb nbias vdd 0 beryl_cascode_bias
xinvq   qrst_b  0 0 vdd vdd qrstbar sky130_fd_sc_hd__inv_1
xmqn    srv     qrst_b  g 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmqp    srv     qrstbar g vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xinvr   range_b 0 0 vdd vdd rangebar sky130_fd_sc_hd__inv_1
xmrp    outb range_b  iout_m vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmrn    outb rangebar iout_m 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xck     g       rangebar sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
cwell   rbl     0 2p
cgate   g       0 50f
csrv    srv     0 20f
ccbref  cbref   0 20f
ccb     cb      0 30f
coutb   outb    0 40f
cout    iout_m  0 50f

* Output current meter
vout    iout_m  iout 0
ciout   iout    0 60f

* Backend, as beryl_backend
* SENSE, tied to DUMP in the backend, is the gate of the dump amplifier's
* input device and carries the dump loop cut.
xdiv    vref v_th v_rst 0 beryl_vref_divider
xint    iout v_int dump sense top bottom vref v_rst nbias
+       intg intgb dmps dmpsb rsts rstsb topi topib topv botv botrb vdd 0
+       beryl_integrator
xcmp    v_int v_th clk_cmp rst_int_b decl vdd 0 beryl_strongarm
xphase  clk_b integrate_b rst_int_b decl
+       clk_cmp intg intgb dmps dmpsb rsts rstsb topi topib topv botv botrb vdd 0
+       beryl_phase
xdec    decl 0 0 vdd vdd dec sky130_fd_sc_hd__buf_2
cwvth   v_th    0 10f
cwdec   decl    0 10f

* C_INT lifted to its high MIM corner
* The kit's corner sets camimc and cpmimc, so the difference to the high
* corner is added here for the 89 units of 21.26 x 21.26 um in beryl_integrator.
.param cint_extra = {89*((2.231e-15 - camimc)*21.26*21.26 + (0.35e-15 - cpmimc)*4*21.26) + 1e-18}
chigh   v_int   0 {cint_extra}

* ---------------------------------------------------------------------------
* Loop breaks, idle except in their own AC runs
* ---------------------------------------------------------------------------
* Well, dump and cascode bias loops: a series source between the driven node and the
* amplifier gate, and a shunt current into the driven node (Middlebrook).
vwell   rbl_servo rbl   dc 0 ac 0
iwell   0         rbl   dc 0 ac 0
vdump   sense     dump  dc 0 ac 0
idump   0         dump  dc 0 ac 0
vcbias  cb_sense  cb    dc 0 ac 0
icbias  0         cb    dc 0 ac 0

* V_RWL loop: a current pair across RS is a series voltage of i*RS, a
* current into V_RWL the shunt injection.
ixrwl   xreplica.out vrwl dc 0 ac 0
iyrwl   0            vrwl dc 0 ac 0

* RS alone, for its value at this corner
vrs     rs_top  0 0.1
xrs     0 rs_top 0 sky130_fd_pr__res_high_po W=0.35 L=1.3 mult=1

.control
set num_threads=1
save v(vdd) v(rbl) v(rbl_servo) v(vrwl) v(xreplica.out)
+    v(dump) v(sense) v(v_rst) i(vwell) i(vdump) i(vout) i(vrs)
+    v(cb) v(cb_sense) i(vcbias)
+    v(xarray.xcell0.q) v(xarray.xcell1.q) v(xarray.xcell2.q) v(xarray.xcell3.q)
+    v(xarray.xcell4.q) v(xarray.xcell5.q) v(xarray.xcell6.q) v(xarray.xcell7.q)
+    v(xarray.xcell8.q) v(xarray.xcell9.q) v(xarray.xcell10.q) v(xarray.xcell11.q)
+    v(xarray.xcell12.q) v(xarray.xcell13.q) v(xarray.xcell14.q) v(xarray.xcell15.q)

* Middlebrook's combination of the voltage and current loop gains
define loopgain(tv, ti) (tv*ti - 1)/(tv + ti + 2)

* Each loop takes two AC runs, and the current run reads the voltage run's
* vectors by plot name (ac1, ac3 and so on), so an added AC run shifts them.
* The margin is taken from the phase at 1 Hz wrapped into +-180 degrees, so a
* loop that starts out in positive feedback scores near zero.

* ---------------------------------------------------------------------------
* Zero active cells
* ---------------------------------------------------------------------------
op
let vdd_v = v(vdd)
set vddval = $&vdd_v
let rs = 0.1/abs(i(vrs))
set rs_ohm = $&rs
let vf0_mv = 1000*(v(vdd) - v(rbl))
let dump4_ua = 1e6*i(vout)
let dump4_error_mv = 1000*(v(dump) - v(v_rst))
print vf0_mv dump4_ua dump4_error_mv
set dump4 = $&dump4_ua

* Well loop
alter vwell acmag = 1
ac dec 40 1 1g
let tv = -v(rbl)/v(rbl_servo)
alter vwell acmag = 0
alter iwell acmag = 1
ac dec 40 1 1g
alter iwell acmag = 0
let ti = -(1 + i(vwell))/i(vwell)
let tdb = db(loopgain(ac1.tv, ti))
let tph = 180/pi*cph(loopgain(ac1.tv, ti))
let fc_well_hz = -1
let phase_well_deg = 0
meas ac fc_well_hz when tdb=0 fall=1
meas ac phase_well_deg find tph when tdb=0 fall=1
let pm = 180 + phase_well_deg - 360*floor((tph[0] + 180)/360)
set well_fc = $&fc_well_hz
set well_pm = $&pm
wrdata loop_well.txt tdb tph

* V_RWL loop
alter ixrwl acmag = 1
ac dec 40 1 1g
let vb = v(vrwl)
alter ixrwl acmag = 0
alter iyrwl acmag = 1
ac dec 40 1 1g
alter iyrwl acmag = 0
let ia = (v(vrwl) - v(xreplica.out))/$rs_ohm
let tv = $rs_ohm/ac3.vb - 1
let ti = ia/(1 - ia)
let tdb = db(loopgain(tv, ti))
let tph = 180/pi*cph(loopgain(tv, ti))
let fc_rwl0_hz = -1
let phase_rwl0_deg = 0
meas ac fc_rwl0_hz when tdb=0 fall=1
meas ac phase_rwl0_deg find tph when tdb=0 fall=1
let pm = 180 + phase_rwl0_deg - 360*floor((tph[0] + 180)/360)
set rwl0_fc = $&fc_rwl0_hz
set rwl0_pm = $&pm
wrdata loop_rwl0.txt tdb tph

* Dump loop at 4 uA
alter vdump acmag = 1
ac dec 40 1 1g
let tv = -v(dump)/v(sense)
alter vdump acmag = 0
alter idump acmag = 1
ac dec 40 1 1g
alter idump acmag = 0
let ti = -(1 + i(vdump))/i(vdump)
let tdb = db(loopgain(ac5.tv, ti))
let tph = 180/pi*cph(loopgain(ac5.tv, ti))
let fc_dump4_hz = -1
let phase_dump4_deg = 0
meas ac fc_dump4_hz when tdb=0 fall=1
meas ac phase_dump4_deg find tph when tdb=0 fall=1
let pm = 180 + phase_dump4_deg - 360*floor((tph[0] + 180)/360)
set dump4_fc = $&fc_dump4_hz
set dump4_pm = $&pm
wrdata loop_dump4.txt tdb tph

* Cascode bias loop at 4 uA
alter vcbias acmag = 1
ac dec 40 1 1g
let tv = -v(cb)/v(cb_sense)
alter vcbias acmag = 0
alter icbias acmag = 1
ac dec 40 1 1g
alter icbias acmag = 0
let ti = -(1 + i(vcbias))/i(vcbias)
let tdb = db(loopgain(ac7.tv, ti))
let tph = 180/pi*cph(loopgain(ac7.tv, ti))
let fc_cb0_hz = -1
let phase_cb0_deg = 0
meas ac fc_cb0_hz when tdb=0 fall=1
meas ac phase_cb0_deg find tph when tdb=0 fall=1
let pm = 180 + phase_cb0_deg - 360*floor((tph[0] + 180)/360)
set cb0_fc = $&fc_cb0_hz
set cb0_pm = $&pm
wrdata loop_cb0.txt tdb tph

* ---------------------------------------------------------------------------
* Sixteen active cells
* ---------------------------------------------------------------------------
alter vact dc = $vddval
op
let vf16_mv = 1000*(v(vdd) - v(rbl))
let dump20_ua = 1e6*i(vout)
let dump20_error_mv = 1000*(v(dump) - v(v_rst))
print vf16_mv dump20_ua dump20_error_mv
set dump20 = $&dump20_ua

* Written state
let low_cells = (v(xarray.xcell0.q) lt 0.9*v(vdd)) + (v(xarray.xcell1.q) lt 0.9*v(vdd))
+    + (v(xarray.xcell2.q) lt 0.9*v(vdd)) + (v(xarray.xcell3.q) lt 0.9*v(vdd))
+    + (v(xarray.xcell4.q) lt 0.9*v(vdd)) + (v(xarray.xcell5.q) lt 0.9*v(vdd))
+    + (v(xarray.xcell6.q) lt 0.9*v(vdd)) + (v(xarray.xcell7.q) lt 0.9*v(vdd))
+    + (v(xarray.xcell8.q) lt 0.9*v(vdd)) + (v(xarray.xcell9.q) lt 0.9*v(vdd))
+    + (v(xarray.xcell10.q) lt 0.9*v(vdd)) + (v(xarray.xcell11.q) lt 0.9*v(vdd))
+    + (v(xarray.xcell12.q) lt 0.9*v(vdd)) + (v(xarray.xcell13.q) lt 0.9*v(vdd))
+    + (v(xarray.xcell14.q) lt 0.9*v(vdd)) + (v(xarray.xcell15.q) lt 0.9*v(vdd))
set low_cells = $&low_cells

* V_RWL loop
alter ixrwl acmag = 1
ac dec 40 1 1g
let vb = v(vrwl)
alter ixrwl acmag = 0
alter iyrwl acmag = 1
ac dec 40 1 1g
alter iyrwl acmag = 0
let ia = (v(vrwl) - v(xreplica.out))/$rs_ohm
let tv = $rs_ohm/ac9.vb - 1
let ti = ia/(1 - ia)
let tdb = db(loopgain(tv, ti))
let tph = 180/pi*cph(loopgain(tv, ti))
let fc_rwl16_hz = -1
let phase_rwl16_deg = 0
meas ac fc_rwl16_hz when tdb=0 fall=1
meas ac phase_rwl16_deg find tph when tdb=0 fall=1
let pm = 180 + phase_rwl16_deg - 360*floor((tph[0] + 180)/360)
set rwl16_fc = $&fc_rwl16_hz
set rwl16_pm = $&pm

* Dump loop at 20 uA
alter vdump acmag = 1
ac dec 40 1 1g
let tv = -v(dump)/v(sense)
alter vdump acmag = 0
alter idump acmag = 1
ac dec 40 1 1g
alter idump acmag = 0
let ti = -(1 + i(vdump))/i(vdump)
let tdb = db(loopgain(ac11.tv, ti))
let tph = 180/pi*cph(loopgain(ac11.tv, ti))
let fc_dump20_hz = -1
let phase_dump20_deg = 0
meas ac fc_dump20_hz when tdb=0 fall=1
meas ac phase_dump20_deg find tph when tdb=0 fall=1
let pm = 180 + phase_dump20_deg - 360*floor((tph[0] + 180)/360)
set dump20_fc = $&fc_dump20_hz
set dump20_pm = $&pm

* Cascode bias loop at 20 uA
alter vcbias acmag = 1
ac dec 40 1 1g
let tv = -v(cb)/v(cb_sense)
alter vcbias acmag = 0
alter icbias acmag = 1
ac dec 40 1 1g
alter icbias acmag = 0
let ti = -(1 + i(vcbias))/i(vcbias)
let tdb = db(loopgain(ac13.tv, ti))
let tph = 180/pi*cph(loopgain(ac13.tv, ti))
let fc_cb16_hz = -1
let phase_cb16_deg = 0
meas ac fc_cb16_hz when tdb=0 fall=1
meas ac phase_cb16_deg find tph when tdb=0 fall=1
let pm = 180 + phase_cb16_deg - 360*floor((tph[0] + 180)/360)
set cb16_fc = $&fc_cb16_hz
set cb16_pm = $&pm

* ---------------------------------------------------------------------------
* Margins
* ---------------------------------------------------------------------------
* A loop without a 0 dB crossing, or an operating point away from idle,
* scores 0 so that pm_deg fails.
let worst = 1000

let fc = $well_fc
let pm = $well_pm
if fc > 0
else
  echo "error: no 0 dB crossing in the well loop"
  let pm = 0
end
echo "pm_well_deg = $&pm"
if pm lt worst
  let worst = pm
end

let fc = $rwl0_fc
let pm = $rwl0_pm
if fc > 0
else
  echo "error: no 0 dB crossing in the V_RWL loop at 0 cells"
  let pm = 0
end
echo "pm_rwl0_deg = $&pm"
if pm lt worst
  let worst = pm
end

let fc = $rwl16_fc
let pm = $rwl16_pm
if fc > 0
else
  echo "error: no 0 dB crossing in the V_RWL loop at 16 cells"
  let pm = 0
end
echo "pm_rwl16_deg = $&pm"
if pm lt worst
  let worst = pm
end

let fc = $dump4_fc
let pm = $dump4_pm
if fc > 0
else
  echo "error: no 0 dB crossing in the dump loop at 4 uA"
  let pm = 0
end
echo "pm_dump4_deg = $&pm"
if pm lt worst
  let worst = pm
end

let fc = $dump20_fc
let pm = $dump20_pm
if fc > 0
else
  echo "error: no 0 dB crossing in the dump loop at 20 uA"
  let pm = 0
end
echo "pm_dump20_deg = $&pm"
if pm lt worst
  let worst = pm
end

let fc = $cb0_fc
let pm = $cb0_pm
if fc > 0
else
  echo "error: no 0 dB crossing in the cascode bias loop at 0 cells"
  let pm = 0
end
echo "pm_cb0_deg = $&pm"
if pm lt worst
  let worst = pm
end

let fc = $cb16_fc
let pm = $cb16_pm
if fc > 0
else
  echo "error: no 0 dB crossing in the cascode bias loop at 16 cells"
  let pm = 0
end
echo "pm_cb16_deg = $&pm"
if pm lt worst
  let worst = pm
end

* Output current, nominally 4 and 20 uA
* Only a gross error is caught here, because the mirror's own accuracy
* moves it by up to a fifth at the hot corners of the 64 uA range.
if abs($dump4/4 - 1) gt 0.25
  echo "error: dump loop measured at $dump4 uA in place of 4 uA"
  let worst = 0
end
if abs($dump20/20 - 1) gt 0.25
  echo "error: dump loop measured at $dump20 uA in place of 20 uA"
  let worst = 0
end
if $low_cells gt 0
  echo "error: $low_cells of 16 cells do not hold a 1"
  let worst = 0
end
echo "pm_deg = $&worst"
.endc
.end
