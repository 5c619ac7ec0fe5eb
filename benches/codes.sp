codes: conversions of 16, 0 and 8 cells back to back
* ---------------------------------------------------------------------------
* codes.sp  code linearity over 0, 8 and 16 cells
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

vrange range_source 0 {range64*vdd}
rrange range_source range 1k

* ---------------------------------------------------------------------------
* Three conversions, each from a different previous state
* ---------------------------------------------------------------------------
* 16 cells after idle (START seen at tfirst, DONE ended at tdone1), 0 cells
* after 16, then 8 cells after 0. Each later START is held through the LATCH
* clock of the conversion before, so it starts on that DONE edge. The
* activations change with START, as RANGE and ACT are sampled there. Until
* the first START the logic holds its reset state of 0 cells in the 16 uA
* range, so the first conversion in the 64 uA range also changes range.
vstart start_source 0 pwl(0 0 {tfirst-70n} 0 {tfirst-69n} {vdd} {tfirst+30n} {vdd} {tfirst+31n} 0
+      {tdone1+30n} 0 {tdone1+31n} {vdd} {tdone1+130n} {vdd} {tdone1+131n} 0
+      {tdone2+30n} 0 {tdone2+31n} {vdd} {tdone2+130n} {vdd} {tdone2+131n} 0)
rstart start_source start 1k
vact_low  act_low  0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} 0 {tdone2+30n} 0 {tdone2+31n} {vdd})
vact_high act_high 0 pwl(0 {vdd} {tdone1+30n} {vdd} {tdone1+31n} 0)
ract0 act_low act0 1k
ract1 act_low act1 1k
ract2 act_low act2 1k
ract3 act_low act3 1k
ract4 act_low act4 1k
ract5 act_low act5 1k
ract6 act_low act6 1k
ract7 act_low act7 1k
ract8 act_high act8 1k
ract9 act_high act9 1k
ract10 act_high act10 1k
ract11 act_high act11 1k
ract12 act_high act12 1k
ract13 act_high act13 1k
ract14 act_high act14 1k
ract15 act_high act15 1k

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
save clk start done xmac.rst_int xmac.dec vdd count0 count1 count2 count3 count4 count5 count6 count7
+ xmac.xcol.xbackend.v_int xmac.xcol.xbackend.v_rst
let tend = tdone3 + 250n
* Steps of at most 5 ns: every clock and phase edge sets a breakpoint of
* its own. On the power bench at tt a 2 ns limit ran 40 % longer and gave the
* same power within 0.001 %.
tran 2n $&tend 0 5n

let half = v(vdd)[0] / 2
let failed = 0

* Codes, read 50 ns after each DONE
* A failed measure keeps no value, so each DONE time starts at -1 and a
* missing edge is caught below.
let conversion = 1
while conversion <= 3
  let done_rise = -1
  meas tran done_rise when v(done)=$&half rise=$&conversion
  if done_rise < 0
    echo "error: no DONE for conversion $&conversion"
    let failed = 1
    let done_rise = 0
  end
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
  if conversion eq 1
    let sixteen_count = count
  end
  if conversion eq 2
    let zero_count = count
  end
  if conversion eq 3
    let eight_count = count
  end
  let conversion = conversion + 1
end

let code0_lsb  = zero_count / 5 - 4
let code8_lsb  = eight_count / 5 - 4
let code16_lsb = sixteen_count / 5 - 4
echo "zero_count = $&zero_count"
echo "eight_count = $&eight_count"
echo "sixteen_count = $&sixteen_count"
echo "code0_lsb = $&code0_lsb"
echo "code8_lsb = $&code8_lsb"
echo "code16_lsb = $&code16_lsb"

* Distance of the 8-cell code from the line through the end codes
let code_inl_lsb = abs(code8_lsb - (code0_lsb + code16_lsb) / 2)
if failed > 0
  let code_inl_lsb = 99
end
echo "code_inl_lsb = $&code_inl_lsb"
.endc
.end
