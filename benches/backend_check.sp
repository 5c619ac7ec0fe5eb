* ---------------------------------------------------------------------------
* backend_check.sp  conversion of a bench current by the back end
* ---------------------------------------------------------------------------

.include sequence.inc
.include ../cells/spice/beryl_backend.sp

.param iin   = 15u
.param tedge = 20n
.param tend_int = {tedge + tsettle + tintegrate}
.csparam tedge = {tedge}
.csparam tintegrate_end = {tend_int}
.csparam tstop = {tedge + tsettle + tintegrate + 80n}
.param vint0 = 0.8
.csparam vhalf = {vdd/2}
.csparam iin_c = {iin}

* C_INT at this corner, 89 units of 21.26 x 21.26 um
.param cint_side = {21.26 - 0.025 + tol_m3*1e6}
.csparam cint = {89*(camimc*cint_side*cint_side + cpmimc*4*cint_side)}

* supplies and references
vdd      vdd     0       {vdd}
vdda     vdda    0       {vdd}
vref     vref_s  0       0.9
rref     vref_s  vref    50
ibias    vdd     nbias   2u
rbias    vdd     nbias   10meg
xnbias   nbias   nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror output, a Norton source
iout     vdd     iout_s  {iin}
rout     vdd     iout_s  10meg
vmeter   iout_s  iout    0

* clock and sequence, through kit buffers
* Rising clock edges fall at tedge + k x tclk. RST_INT is asserted on the
* first edge and released after SETTLE, and INTEGRATE runs for its clocks.
vclk     clk_s   0  pulse(0 {vdd} {tedge} 1n 1n {tclk/2-1n} {tclk})
vrst     rst_s   0  pwl(0 0 {tedge+1n} 0 {tedge+2n} {vdd} {tedge+tsettle+1n} {vdd} {tedge+tsettle+2n} 0
+                        {tend_int+1n} 0 {tend_int+2n} {vdd})
vint     int_s   0  pwl(0 0 {tedge+tsettle+1n} 0 {tedge+tsettle+2n} {vdd} {tend_int+1n} {vdd} {tend_int+2n} 0)
xbclk    clk_s   0 0 vdd vdd clk      sky130_fd_sc_hd__buf_2
xbrst    rst_s   0 0 vdd vdd rst_int  sky130_fd_sc_hd__buf_2
xbint    int_s   0 0 vdd vdd integ    sky130_fd_sc_hd__buf_2
cdec     dec     0  5f

* back end
xbe      iout vref clk integ rst_int dec nbias vdda 0 beryl_backend

* V_INT starts high, as at the end of a conversion
.ic v(xbe.v_int)={vint0}

.control
save v(dec) v(clk) v(rst_int) v(integ) v(xbe.v_int) v(xbe.v_rst) v(xbe.dump) v(xbe.top) v(xbe.bottom) v(vdda) i(vdda) i(vref) i(vmeter)
tran 0.1n $&tstop

* decisions, sampled just ahead of each rising clock edge
let count = 0
let count127 = 0
let k = nsettle + 1
while k <= nsettle + nintegrate
  let tsample = tedge + k*tclk - 2n
  meas tran decision find v(dec) at=$&tsample
  if decision > vhalf
    let count = count + 1
    if k <= nsettle + nintegrate - 1
      let count127 = count127 + 1
    end
  end
  let k = k + 1
end
print count

* release, peak and plate checks
meas tran trelease when v(rst_int)=vhalf fall=1
meas tran vint_release find v(xbe.v_int) at=trelease
meas tran vrst_release find v(xbe.v_rst) at=trelease
let vint_release_error_v = vint_release - vrst_release
print vint_release_error_v
meas tran vint_peak_v max v(xbe.v_int) from=trelease to=$&tintegrate_end
let plate_fwd_v = -1*vecmin(v(xbe.top))
let below = -1*vecmin(v(xbe.bottom))
if below > plate_fwd_v
  let plate_fwd_v = below
end
let above = vecmax(v(xbe.top) - v(vdda))
if above > plate_fwd_v
  let plate_fwd_v = above
end
let above = vecmax(v(xbe.bottom) - v(vdda))
if above > plate_fwd_v
  let plate_fwd_v = above
end
print plate_fwd_v

* packet charge from the charge balance of C_INT over 127 decisions
let tend = tedge + (nsettle + nintegrate - 1)*tclk + 20n
meas tran vint_end find v(xbe.v_int) at=$&tend
meas tran charge_in integ i(vmeter) from=trelease to=$&tend
let packet_pc = 1e12*(charge_in - cint*(vint_end - vint_release))/count127
let cint_pf = 1e12*cint
print cint_pf packet_pc

* supply
meas tran ivdd_avg avg i(vdda) from=trelease to=$&tintegrate_end
meas tran ivref_avg avg i(vref) from=trelease to=$&tintegrate_end
let supply_ua = -1e6*ivdd_avg
let vref_ua = -1e6*ivref_avg
print supply_ua vref_ua
.endc
.end
