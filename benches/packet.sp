* ---------------------------------------------------------------------------
* packet.sp  integrator capacitance, packet charge and comparator trip
* ---------------------------------------------------------------------------
.include sequence.inc
.include ../cells/spice/beryl_backend.sp

* Rising clock edges are at 20 ns + k x tclk.
*
*   clocks    phase      input                measured
*   0 to 8    reset      4 uA, then 20 uA     release error, V_INT from 0.52 V
*   8 to 41   integrate  -20 uA, then +20 uA  C_INT from 0.40 to 0.70 V
*   41 to 55  packets    none                 one packet a clock down to V_TH
*   55 to 95  trip       1 uA                 first decision of 1 after a 0
*
* The reset runs twice, at 4 uA and then at 20 uA, the least and the most
* that the column delivers at the release. The second run goes on through
* the other phases. INTEGRATE stays low until clock 41, so no packet moves
* while C_INT is measured. The sink lasts 1 us, so that V_INT passes below
* 0.40 V wherever the reset leaves it.
.param irelease = 4u
.param tedge    = 20n
.csparam tedge = {tedge}
.csparam first_packet = 41
.csparam last_packet  = 54
.csparam last_trip    = 94

* Supplies and references
vdd      vdd     0       {vdd}
vdda     vdda    0       {vdd}
vrefin   vrefin  0       0.9
rref     vrefin  vref    100
ibias    vdd     nbias   2u
rbias    vdd     nbias   10meg
xnbias   nbias   nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror output, a Norton source
* Its resistance is the mirror's at 20 uA and tt, 3.7 MOhm with the four
* output units of the 16 uA range and 11.9 MOhm with the one of the 64 uA
* range. Every charge below counts the current that it lets through.
iout     vdd     iout_s  pwl(0 {irelease} 0.9u {irelease} 0.901u -20u 1.9u -20u 1.901u 20u
+                            4u 20u 4.001u 0 5.53u 0 5.531u 1u)
rout     vdd     iout_s  {3.7e6 + 8.2e6*range64}
vmeter   iout_s  iout    0

* Clock and sequence, through kit buffers
vclk     clk_s   0  pulse(0 {vdd} {tedge} 1n 1n {tclk/2-1n} {tclk})
vrst     rst_s   0  pwl(0 0 {tedge+1n} 0 {tedge+2n} {vdd} {tedge+tsettle+1n} {vdd} {tedge+tsettle+2n} 0)
vint     int_s   0  pwl(0 0 4121n 0 4122n {vdd})
xbclk    clk_s   0 0 vdd vdd clk      sky130_fd_sc_hd__buf_2
xbrst    rst_s   0 0 vdd vdd rst_int  sky130_fd_sc_hd__buf_2
xbint    int_s   0 0 vdd vdd integ    sky130_fd_sc_hd__buf_2
cdec     dec     0  5f

* Back end
xbe      iout vref clk integ rst_int dec nbias vdda 0 beryl_backend

* A conversion leaves V_INT within a packet's drop below V_TH and a clock's
* ramp above it, so the reset starts from the top of that window, V_TH plus
* the ramp of 20 uA.
.ic v(xbe.v_int)=0.52

* At the default reltol of 1e-3 the comparator decided 1 with V_INT 5 mV
* below V_TH, which 1e-4 and 1e-5 do not repeat, so the deck runs at 1e-4.
.options reltol=1e-4

.control
set num_threads=1
save vdd dec rst_int xbe.v_int xbe.v_rst xbe.v_th xbe.top vmeter#branch

* ---------------------------------------------------------------------------
* Release at 4 uA
* ---------------------------------------------------------------------------
tran 1n 0.9u 0 5n
let missing = 1e30
let half    = v(vdd)[0] / 2
foreach name release_time vint_release vrst_release
  let $name = missing
end
meas tran release_time when v(rst_int)=$&half fall=1
meas tran vint_release find v(xbe.v_int) at=$&release_time
meas tran vrst_release find v(xbe.v_rst) at=$&release_time
foreach name release_time vint_release vrst_release
  if $name >= missing
    echo "error: measure $name failed at 4 uA"
    quit 1
  end
end
let release_error = vint_release - vrst_release
set release_error_4u = "$&release_error"

* ---------------------------------------------------------------------------
* Release at 20 uA, taps and C_INT
* ---------------------------------------------------------------------------
alterparam irelease = 20u
reset
tran 1n 9.52u 0 5n
let missing = 1e30
let half    = v(vdd)[0] / 2
let failed  = 0
foreach name release_time vint_release vrst_release window_start window_end charge_in tap_th tap_rst top_peak dec_peak
  let $name = missing
end
meas tran release_time when v(rst_int)=$&half fall=1
meas tran vint_release find v(xbe.v_int) at=$&release_time
meas tran vrst_release find v(xbe.v_rst) at=$&release_time

* V_INT first falls below 0.40 V, and then rises once through the window.
meas tran window_start when v(xbe.v_int)=0.4 rise=1
meas tran window_end   when v(xbe.v_int)=0.7 rise=1
meas tran charge_in    integ i(vmeter) from=$&window_start to=$&window_end
meas tran tap_th       avg v(xbe.v_th)  from=$&window_start to=$&window_end
meas tran tap_rst      avg v(xbe.v_rst) from=$&window_start to=$&window_end
meas tran top_peak     max v(xbe.top)   from=$&window_start to=$&window_end
meas tran dec_peak     max v(dec)       from=$&window_start to=$&window_end
foreach name release_time vint_release vrst_release window_start window_end charge_in tap_th tap_rst top_peak dec_peak
  if $name >= missing
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* A packet in the window would show as the top plate leaving VSS.
if (top_peak > 0.1) or (dec_peak > half)
  echo "error: a packet moved while C_INT was measured"
  quit 1
end
let c_int_f = charge_in / 0.3

* ---------------------------------------------------------------------------
* Packets
* ---------------------------------------------------------------------------
* Each clock's charge is C_INT times the fall of V_INT between the points
* 2 ns before two rising edges, plus what the Norton resistor brought in
* meanwhile. The top switch of a packet opens just after the next edge,
* so the charge it injects lands in the next clock. The first packet of the
* run gets none from a packet before it and is left out of the fit.
*
* Only packets that start at or below 0.62 V are fitted, which covers the
* levels that a conversion reaches. At ss_cold the top plate is still 35 to
* 55 mV short of V_INT when its switch opens, and the charge bends upward
* above 0.6 V, so a line through the whole window misses the charge at
* 0.45 V by about 3.5 %.
let count = 0
let sum_v = 0
let sum_q = 0
let sum_vv = 0
let sum_vq = 0
let previous_decision = 0
let k = first_packet
while k <= last_packet
  let before_edge = tedge + k*tclk - 2n
  let after_edge  = before_edge + tclk
  let v_before = missing
  let v_after  = missing
  let decision = missing
  let leak     = missing
  meas tran v_before find v(xbe.v_int) at=$&before_edge
  meas tran v_after  find v(xbe.v_int) at=$&after_edge
  meas tran decision find v(dec) at=$&after_edge
  meas tran leak     integ i(vmeter) from=$&before_edge to=$&after_edge
  if (v_before >= missing) or (v_after >= missing) or (decision >= missing) or (leak >= missing)
    echo "error: measure failed in clock $&k"
    quit 1
  end
  let charge = c_int_f*(v_before - v_after) + leak
  echo "clock $&k: decision $&decision, V_INT $&v_before to $&v_after, charge $&charge"
  if decision > half
    if (previous_decision > half) and (v_before <= 0.62)
      let count  = count + 1
      let sum_v  = sum_v + v_after
      let sum_q  = sum_q + charge
      let sum_vv = sum_vv + v_after*v_after
      let sum_vq = sum_vq + v_after*charge
    end
  else
    if abs(charge) > 0.1p
      echo "error: V_INT moved by $&charge C in clock $&k without a decision"
      quit 1
    end
  end
  let previous_decision = decision
  let k = k + 1
end
if count < 3
  echo "error: $&count packets to fit"
  quit 1
end

* Least squares line of the packet against V_INT at the end of transfer
let q_pk_slope_f = (count*sum_vq - sum_v*sum_q) / (count*sum_vv - sum_v*sum_v)
let q_pk0_c      = (sum_q - q_pk_slope_f*sum_v) / count
let packet_pc    = 1e12*(q_pk0_c + q_pk_slope_f*0.45)

* ---------------------------------------------------------------------------
* Comparator trip
* ---------------------------------------------------------------------------
* The first decision of 1 after a 0 while V_INT rises, from the Norton
* resistor's current late in the packet phase or from the 1 uA after it.
* The decision of clock k is read before edge k + 1, and V_INT at edge k.
let v_trip_v = missing
let previous_decision = 1
let previous_level = missing
let k = first_packet
while k <= last_trip
  let edge = tedge + k*tclk
  let after_edge = edge + 98n
  let level = missing
  let decision = missing
  meas tran level    find v(xbe.v_int) at=$&edge
  meas tran decision find v(dec) at=$&after_edge
  if (level >= missing) or (decision >= missing)
    echo "error: measure failed in clock $&k"
    quit 1
  end
  if (decision > half) and (previous_decision < half)
    let v_trip_v = (level + previous_level) / 2
    let k = last_trip
  end
  let previous_decision = decision
  let previous_level = level
  let k = k + 1
end
if v_trip_v >= missing
  echo "error: no decision of 1 after a 0"
  quit 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let v_th_v  = tap_th
let v_rst_v = tap_rst
let release_error_v = vint_release - vrst_release
echo "c_int_f = $&c_int_f"
echo "q_pk0_c = $&q_pk0_c"
echo "q_pk_slope_f = $&q_pk_slope_f"
echo "packet_pc = $&packet_pc"
echo "packets_fitted = $&count"
echo "v_th_v = $&v_th_v"
echo "v_rst_v = $&v_rst_v"
echo "v_trip_v = $&v_trip_v"
echo "release_error_v = $&release_error_v"
echo "release_error_4u_v = $release_error_4u"
.endc
.end
