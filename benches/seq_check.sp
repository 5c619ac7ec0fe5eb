beryl_seq through d_cosim with kit output buffers
* ---------------------------------------------------------------------------
* seq_check.sp  sequencer timing and count through d_cosim
* ---------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Bench sources
* ---------------------------------------------------------------------------
* Clock edges at 50 ns + k x 100 ns. START is seen by the edge at 250 ns, and
* DEC rises in the 29th INTEGRATE clock, so decisions 29 to 128 are 1 and the
* count must be 100.

vclk   clk_source   0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
vrst   rst_source   0 PWL(0 0 120n 0 121n {vdd})
vstart start_source 0 PWL(0 0 180n 0 181n {vdd} 280n {vdd} 281n 0)
vdec   dec_source   0 PWL(0 0 3900n 0 3901n {vdd})

rclk   clk_source   clk   1k
rrst   rst_source   rst_n 1k
rstart start_source start 1k
rdec   dec_source   dec   1k
cclk   clk   0 10f
crst   rst_n 0 10f
cstart start 0 10f
cdec   dec   0 10f

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* d_cosim takes one input and one output vector, most significant bit first:
* in = {dec, start, rst_n, clk}, out = {count[7:0], done, integrate, rst_int_n, qrst_n}.

ato_logic [dec start rst_n clk] [dec_d start_d rst_n_d clk_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

asequencer [dec_d start_d rst_n_d clk_d]
+ [count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  done_d integrate_d rst_int_d qrst_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/beryl_seq_cosim.vvp"] delay=300p

ato_analog
+ [count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  done_d integrate_d rst_int_d qrst_d]
+ [count7_l count6_l count5_l count4_l count3_l count2_l count1_l count0_l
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

* ---------------------------------------------------------------------------
* Run and figures
* ---------------------------------------------------------------------------
* cycles counts the clocks from the one in which START rises to the edge that
* ends DONE (1 start + 8 settle + 128 integrate + 1 latch).

.control
save clk start done count0 count1 count2 count3 count4 count5 count6 count7 vdd
tran 1n 14.5u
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
let cycles = ceil((done_fall - start_rise) / 100n)
let count = (level0 gt half) + 2 * (level1 gt half) + 4 * (level2 gt half) + 8 * (level3 gt half)
+ + 16 * (level4 gt half) + 32 * (level5 gt half) + 64 * (level6 gt half) + 128 * (level7 gt half)
print cycles
print count
.endc

.end
