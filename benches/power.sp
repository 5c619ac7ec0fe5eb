* ---------------------------------------------------------------------------
* power.sp  supply power of the whole column, all cells active
* ---------------------------------------------------------------------------
.include sequence.inc
.include iref_source.inc
.include ../cells/spice/beryl_mac.sp

* Supplies and bench references
vdd    vdd   0 {vdd}
vrefin vrefin 0 0.9
rref   vrefin vref 100
iiref  iref_gate 0 16u
* The reference source runs from a bench supply of its own, so its diode
* branch is not counted. The current that enters IREF is, at VDD.
vbench bench 0 {vdd}
xiref  iref iref_gate bench iref_source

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

* The logic holds 0 cells in the 16 uA range from reset until it takes RANGE
* and the activations at START (tfirst), so the conversion also carries the
* range change and the largest step in SETTLE.
vrange range_source 0 {range64*vdd}
rrange range_source range 1k
vstart start_source 0 pwl(0 0 {tfirst-70n} 0 {tfirst-69n} {vdd} {tfirst+30n} {vdd} {tfirst+31n} 0)
rstart start_source start 1k
vact_on act_on 0 {vdd}
ract0 act_on act0 1k
ract1 act_on act1 1k
ract2 act_on act2 1k
ract3 act_on act3 1k
ract4 act_on act4 1k
ract5 act_on act5 1k
ract6 act_on act6 1k
ract7 act_on act7 1k
ract8 act_on act8 1k
ract9 act_on act9 1k
ract10 act_on act10 1k
ract11 act_on act11 1k
ract12 act_on act12 1k
ract13 act_on act13 1k
ract14 act_on act14 1k
ract15 act_on act15 1k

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
save vdd done vrefin#branch vdd#branch v.xiref.vpin#branch
let tend = tdone1 + 250n
* Steps of at most 5 ns: every clock and phase edge sets a breakpoint of
* its own. On the power bench at tt a 2 ns limit ran 40 % longer and gave the
* same power within 0.001 %.
tran 2n $&tend 0 5n

* One whole conversion, from the edge that takes START to the end of DONE
let half = v(vdd)[0] / 2
meas tran done_fall when v(done)=$&half fall=1
let from = tfirst
meas tran supply_current avg i(vdd)    from=$&from to=$&done_fall
meas tran vref_current   avg i(vrefin) from=$&from to=$&done_fall
meas tran iref_current   avg i(v.xiref.vpin) from=$&from to=$&done_fall
let clocks = (done_fall - from) / tclk
let power_uw = -1e6 * (v(vdd)[0] * (supply_current - iref_current) + 0.9 * vref_current)
echo "power_clocks = $&clocks"
echo "power_uw = $&power_uw"
.endc
.end
