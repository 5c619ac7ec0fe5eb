beryl_seq through d_cosim with kit output buffers
* ---------------------------------------------------------------------------
* seq_check.sp  sequencer timing and count through d_cosim
* ---------------------------------------------------------------------------

.include sequence.inc

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Bench sources
* ---------------------------------------------------------------------------
* Clock edges at tfirst + k x tclk. START is seen by the edge at tfirst, and
* DEC rises in the 29th INTEGRATE clock, so decisions 29 to 128 are 1 and the
* count must be 100. RANGE and the even activations are high at START and
* every input swaps at 2 us, inside INTEGRATE, so the held values must still
* read RANGE 1 and activations 0x5555 at DONE.

vclk   clk_source   0 PULSE(0 {vdd} {tfirst-2*tclk} 1n 1n {tclk/2-1n} {tclk})
vrst   rst_source   0 PWL(0 0 120n 0 121n {vdd})
vstart start_source 0 PWL(0 0 {tfirst-70n} 0 {tfirst-69n} {vdd} {tfirst+30n} {vdd} {tfirst+31n} 0)
vdec   dec_source   0 PWL(0 0 {tfirst+(nsettle+28.5)*tclk} 0 {tfirst+(nsettle+28.5)*tclk+1n} {vdd})
veven  even_source  0 PWL(0 {vdd} 2000n {vdd} 2001n 0)
vodd   odd_source   0 PWL(0 0 2000n 0 2001n {vdd})

rclk   clk_source   clk   1k
rrst   rst_source   rst_n 1k
rstart start_source start 1k
rdec   dec_source   dec   1k
rrange even_source  range 1k
cclk   clk   0 10f
crst   rst_n 0 10f
cstart start 0 10f
cdec   dec   0 10f
crange range 0 10f

ract0  even_source act0  1k
ract1  odd_source  act1  1k
ract2  even_source act2  1k
ract3  odd_source  act3  1k
ract4  even_source act4  1k
ract5  odd_source  act5  1k
ract6  even_source act6  1k
ract7  odd_source  act7  1k
ract8  even_source act8  1k
ract9  odd_source  act9  1k
ract10 even_source act10 1k
ract11 odd_source  act11 1k
ract12 even_source act12 1k
ract13 odd_source  act13 1k
ract14 even_source act14 1k
ract15 odd_source  act15 1k

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* d_cosim takes one input and one output vector, most significant bit first:
* in  = {act[15:0], range, dec, start, rst_n, clk}
* out = {act_q[15:0], range_q, overflow, count[7:0], done, integrate, rst_int_n, qrst_n}

ato_logic
+ [act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+  range dec start rst_n clk]
+ [act15_d act14_d act13_d act12_d act11_d act10_d act9_d act8_d
+  act7_d act6_d act5_d act4_d act3_d act2_d act1_d act0_d
+  range_d dec_d start_d rst_n_d clk_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

asequencer
+ [act15_d act14_d act13_d act12_d act11_d act10_d act9_d act8_d
+  act7_d act6_d act5_d act4_d act3_d act2_d act1_d act0_d
+  range_d dec_d start_d rst_n_d clk_d]
+ [act_q15_d act_q14_d act_q13_d act_q12_d act_q11_d act_q10_d act_q9_d act_q8_d
+  act_q7_d act_q6_d act_q5_d act_q4_d act_q3_d act_q2_d act_q1_d act_q0_d
+  range_q_d overflow_d
+  count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  done_d integrate_d rst_int_d qrst_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/beryl_seq_cosim.vvp"] delay=300p

ato_analog
+ [act_q15_d act_q14_d act_q13_d act_q12_d act_q11_d act_q10_d act_q9_d act_q8_d
+  act_q7_d act_q6_d act_q5_d act_q4_d act_q3_d act_q2_d act_q1_d act_q0_d
+  range_q_d overflow_d
+  count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  done_d integrate_d rst_int_d qrst_d]
+ [act_q15_l act_q14_l act_q13_l act_q12_l act_q11_l act_q10_l act_q9_l act_q8_l
+  act_q7_l act_q6_l act_q5_l act_q4_l act_q3_l act_q2_l act_q1_l act_q0_l
+  range_q_l overflow_l
+  count7_l count6_l count5_l count4_l count3_l count2_l count1_l count0_l
+  done_l integrate_l rst_int_l qrst_l] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

* ---------------------------------------------------------------------------
* Kit output buffers, 10 fF each
* ---------------------------------------------------------------------------

xbuffer_qrst      qrst_l      0 0 vdd vdd qrst      sky130_fd_sc_hd__inv_2
xbuffer_rst_int   rst_int_l   0 0 vdd vdd rst_int   sky130_fd_sc_hd__inv_2
xbuffer_integrate integrate_l 0 0 vdd vdd integrate sky130_fd_sc_hd__buf_2
xbuffer_done      done_l      0 0 vdd vdd done      sky130_fd_sc_hd__buf_2
xbuffer_count0    count0_l    0 0 vdd vdd count0    sky130_fd_sc_hd__buf_2
xbuffer_count1    count1_l    0 0 vdd vdd count1    sky130_fd_sc_hd__buf_2
xbuffer_count2    count2_l    0 0 vdd vdd count2    sky130_fd_sc_hd__buf_2
xbuffer_count3    count3_l    0 0 vdd vdd count3    sky130_fd_sc_hd__buf_2
xbuffer_count4    count4_l    0 0 vdd vdd count4    sky130_fd_sc_hd__buf_2
xbuffer_count5    count5_l    0 0 vdd vdd count5    sky130_fd_sc_hd__buf_2
xbuffer_count6    count6_l    0 0 vdd vdd count6    sky130_fd_sc_hd__buf_2
xbuffer_count7    count7_l    0 0 vdd vdd count7    sky130_fd_sc_hd__buf_2
xbuffer_overflow  overflow_l  0 0 vdd vdd overflow  sky130_fd_sc_hd__buf_2
xbuffer_range_q   range_q_l   0 0 vdd vdd range_q   sky130_fd_sc_hd__buf_2
xbuffer_act_q0    act_q0_l    0 0 vdd vdd act_q0    sky130_fd_sc_hd__buf_2
xbuffer_act_q1    act_q1_l    0 0 vdd vdd act_q1    sky130_fd_sc_hd__buf_2
xbuffer_act_q2    act_q2_l    0 0 vdd vdd act_q2    sky130_fd_sc_hd__buf_2
xbuffer_act_q3    act_q3_l    0 0 vdd vdd act_q3    sky130_fd_sc_hd__buf_2
xbuffer_act_q4    act_q4_l    0 0 vdd vdd act_q4    sky130_fd_sc_hd__buf_2
xbuffer_act_q5    act_q5_l    0 0 vdd vdd act_q5    sky130_fd_sc_hd__buf_2
xbuffer_act_q6    act_q6_l    0 0 vdd vdd act_q6    sky130_fd_sc_hd__buf_2
xbuffer_act_q7    act_q7_l    0 0 vdd vdd act_q7    sky130_fd_sc_hd__buf_2
xbuffer_act_q8    act_q8_l    0 0 vdd vdd act_q8    sky130_fd_sc_hd__buf_2
xbuffer_act_q9    act_q9_l    0 0 vdd vdd act_q9    sky130_fd_sc_hd__buf_2
xbuffer_act_q10   act_q10_l   0 0 vdd vdd act_q10   sky130_fd_sc_hd__buf_2
xbuffer_act_q11   act_q11_l   0 0 vdd vdd act_q11   sky130_fd_sc_hd__buf_2
xbuffer_act_q12   act_q12_l   0 0 vdd vdd act_q12   sky130_fd_sc_hd__buf_2
xbuffer_act_q13   act_q13_l   0 0 vdd vdd act_q13   sky130_fd_sc_hd__buf_2
xbuffer_act_q14   act_q14_l   0 0 vdd vdd act_q14   sky130_fd_sc_hd__buf_2
xbuffer_act_q15   act_q15_l   0 0 vdd vdd act_q15   sky130_fd_sc_hd__buf_2

cqrst      qrst      0 10f
crst_int   rst_int   0 10f
cintegrate integrate 0 10f
cdone      done      0 10f
ccount0    count0    0 10f
ccount1    count1    0 10f
ccount2    count2    0 10f
ccount3    count3    0 10f
ccount4    count4    0 10f
ccount5    count5    0 10f
ccount6    count6    0 10f
ccount7    count7    0 10f
coverflow  overflow  0 10f
crange_q   range_q   0 10f
cact_q0    act_q0    0 10f
cact_q1    act_q1    0 10f
cact_q2    act_q2    0 10f
cact_q3    act_q3    0 10f
cact_q4    act_q4    0 10f
cact_q5    act_q5    0 10f
cact_q6    act_q6    0 10f
cact_q7    act_q7    0 10f
cact_q8    act_q8    0 10f
cact_q9    act_q9    0 10f
cact_q10   act_q10   0 10f
cact_q11   act_q11   0 10f
cact_q12   act_q12   0 10f
cact_q13   act_q13   0 10f
cact_q14   act_q14   0 10f
cact_q15   act_q15   0 10f

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* cycles counts the clocks from the one in which START rises to the edge that
* ends DONE (1 start + 8 settle + 128 integrate + 1 latch). The held inputs
* and overflow are read with COUNT, 50 ns after DONE rises.

.control
save clk start done count0 count1 count2 count3 count4 count5 count6 count7 vdd
+ overflow range_q act_q0 act_q1 act_q2 act_q3 act_q4 act_q5 act_q6 act_q7
+ act_q8 act_q9 act_q10 act_q11 act_q12 act_q13 act_q14 act_q15
let tend = tdone1 + 550n
tran 1n $&tend
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran start_rise when v(start)=$&half rise=1
meas tran done_rise  when v(done)=$&half rise=1
meas tran done_fall  when v(done)=$&half fall=1
let sample = done_rise + 50n
meas tran level0 find v(count0) at=$&sample
meas tran level1 find v(count1) at=$&sample
meas tran level2 find v(count2) at=$&sample
meas tran level3 find v(count3) at=$&sample
meas tran level4 find v(count4) at=$&sample
meas tran level5 find v(count5) at=$&sample
meas tran level6 find v(count6) at=$&sample
meas tran level7 find v(count7) at=$&sample
let cycles = ceil((done_fall - start_rise) / tclk)
let count = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half) + 8 * (level3 gt half)
+ + 16 * (level4 gt half) + 32 * (level5 gt half) + 64 * (level6 gt half) + 128 * (level7 gt half)
print cycles
print count

meas tran overflow_level find v(overflow) at=$&sample
meas tran range_level    find v(range_q)  at=$&sample
let overflow   = overflow_level gt half
let range_held = range_level gt half
let act_held   = 0
let weight     = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran act_level find v(act_q$bit) at=$&sample
  let act_held = act_held + weight * (act_level gt half)
  let weight   = 2 * weight
end
print overflow
print range_held
print act_held
.endc

.end
