* ---------------------------------------------------------------------------
* convert.sp  two conversions back to back through the whole column
* ---------------------------------------------------------------------------
.include sequence.inc
.include iref_source.inc
.include ../cells/spice/beryl_mac.sp

* Supplies and bench references
vdd    vdd   0 {vdd}
vrefin vrefin 0 0.9
rref   vrefin vref 100
iiref  iref_gate 0 16u
xiref  iref iref_gate vdd iref_source

* Clock and reset, 1 ns edges through 1 kOhm
vclk   clk_source 0 pulse(0 {vdd} {tfirst-2*tclk} 1n 1n {tclk/2-1n} {tclk})
rclk   clk_source clk 1k
vrst   rst_source 0 pwl(0 0 120n 0 121n {vdd})
rrst   rst_source rst_n 1k

* Every row written to 1 before START
* WWL is asserted from the operating point on, because an operating point
* leaves the latches metastable whatever a nodeset says.
vwwl   wwl_source 0 pwl(0 {vdd} 140n {vdd} 141n 0)
rwwl   wwl_source wwl 1k

* First conversion: 16 cells in the other range, taken at START (tfirst)
* from the reset state of the logic, 0 cells in the 16 uA range.
* Just after its DONE ends (tdone1) RANGE and the activations change, and
* START is held for a clock, so the second conversion takes them on the next
* edge.
.param first = {1 - range64}
vrange range_source 0 pwl(0 {first*vdd} {tdone1+30n} {first*vdd} {tdone1+31n} {range64*vdd})
rrange range_source range 1k
vstart start_source 0 pwl(0 0 {tfirst-70n} 0 {tfirst-69n} {vdd} {tfirst+30n} {vdd} {tfirst+31n} 0
+      {tdone1+30n} 0 {tdone1+31n} {vdd} {tdone1+130n} {vdd} {tdone1+131n} 0)
rstart start_source start 1k

* Activations, every row in the first conversion and the rows below
* measured_cells in the second
.param measured_cells = 11
.csparam measured_cells = {measured_cells}
vact0  act0_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(0 < measured_cells)})
ract0  act0_s  act0 1k
vact1  act1_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(1 < measured_cells)})
ract1  act1_s  act1 1k
vact2  act2_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(2 < measured_cells)})
ract2  act2_s  act2 1k
vact3  act3_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(3 < measured_cells)})
ract3  act3_s  act3 1k
vact4  act4_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(4 < measured_cells)})
ract4  act4_s  act4 1k
vact5  act5_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(5 < measured_cells)})
ract5  act5_s  act5 1k
vact6  act6_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(6 < measured_cells)})
ract6  act6_s  act6 1k
vact7  act7_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(7 < measured_cells)})
ract7  act7_s  act7 1k
vact8  act8_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(8 < measured_cells)})
ract8  act8_s  act8 1k
vact9  act9_s  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(9 < measured_cells)})
ract9  act9_s  act9 1k
vact10 act10_s 0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(10 < measured_cells)})
ract10 act10_s act10 1k
vact11 act11_s 0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(11 < measured_cells)})
ract11 act11_s act11 1k
vact12 act12_s 0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(12 < measured_cells)})
ract12 act12_s act12 1k
vact13 act13_s 0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(13 < measured_cells)})
ract13 act13_s act13 1k
vact14 act14_s 0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(14 < measured_cells)})
ract14 act14_s act14 1k
vact15 act15_s 0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} {vdd*(15 < measured_cells)})
ract15 act15_s act15 1k

* ---------------------------------------------------------------------------
* The IP
* ---------------------------------------------------------------------------
.include mac.inc

vwbl  wbl_source  0 {vdd}
rwbl  wbl_source  wbl  1k
vwblb wblb_source 0 0
rwblb wblb_source wblb 1k


.control
set num_threads=1
save clk start done xmac.rst_int xmac.dec range vdd count0 count1 count2 count3 count4 count5 count6 count7
+ xmac.xcol.xbackend.v_int xmac.xcol.xbackend.v_rst xmac.xcol.xbackend.top xmac.xcol.xbackend.bottom xmac.xcol.rbl xmac.xcol.vrwl
let tend = tdone2 + 450n
* Steps of at most 5 ns: every clock and phase edge sets a breakpoint of
* its own. On the power bench at tt a 2 ns limit ran 40 % longer and gave the
* same power within 0.001 %.
tran 2n $&tend 0 5n
wrdata vint.txt v(xmac.xcol.xbackend.v_int)

let half = v(vdd)[0] / 2
meas tran start_rise when v(start)=$&half rise=2
meas tran done_rise  when v(done)=$&half rise=2
meas tran done_fall  when v(done)=$&half fall=2
meas tran release    when v(xmac.rst_int)=$&half fall=2
let cycles = ceil((done_fall - start_rise) / tclk)
echo "cycles = $&cycles"
echo "cells = $&measured_cells"

let sample = done_rise + 50n
meas tran level0 find v(count0) at=$&sample
meas tran level1 find v(count1) at=$&sample
meas tran level2 find v(count2) at=$&sample
meas tran level3 find v(count3) at=$&sample
meas tran level4 find v(count4) at=$&sample
meas tran level5 find v(count5) at=$&sample
meas tran level6 find v(count6) at=$&sample
meas tran level7 find v(count7) at=$&sample
let count = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half) + 8 * (level3 gt half)
+ + 16 * (level4 gt half) + 32 * (level5 gt half) + 64 * (level6 gt half) + 128 * (level7 gt half)
let code_lsb = count / 5 - 4
echo "count = $&count"
echo "code_lsb = $&code_lsb"

* Second conversion: release, peak and plates
meas tran vint_release find v(xmac.xcol.xbackend.v_int) at=$&release
meas tran vrst_release find v(xmac.xcol.xbackend.v_rst) at=$&release
let vint_release_error_v = vint_release - vrst_release
echo "vint_release_error_v = $&vint_release_error_v"

* V_F over the window from 1 us after the release
let vf_conversion = v(vdd) - v(xmac.xcol.rbl)
let vf_from = release + 1u
meas tran vf_release_min_v min vf_conversion from=$&vf_from to=$&done_rise
meas tran vf_release_max_v max vf_conversion from=$&vf_from to=$&done_rise
meas tran vint_peak_v max v(xmac.xcol.xbackend.v_int) from=$&release to=$&done_rise
let top_low    = -v(xmac.xcol.xbackend.top)
let bottom_low = -v(xmac.xcol.xbackend.bottom)
let top_high    = v(xmac.xcol.xbackend.top) - v(vdd)
let bottom_high = v(xmac.xcol.xbackend.bottom) - v(vdd)
meas tran top_low_max    max top_low    from=$&start_rise to=$&done_fall
meas tran bottom_low_max max bottom_low from=$&start_rise to=$&done_fall
meas tran top_high_max    max top_high    from=$&start_rise to=$&done_fall
meas tran bottom_high_max max bottom_high from=$&start_rise to=$&done_fall
let plate_fwd_v = max(max(top_low_max, bottom_low_max), max(top_high_max, bottom_high_max))
echo "plate_fwd_v = $&plate_fwd_v"
.endc
.end
