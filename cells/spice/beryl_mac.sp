* ---------------------------------------------------------------------------
* beryl_mac.sp  beryl-mac IP top cell
* ---------------------------------------------------------------------------
* The sequencer is beryl_seq through d_cosim. $ROOT is the project's root,
* which the sign-off tool and beryl/spice.py fill in.

.include beryl_column.sp

.subckt beryl_mac VDD VSS IREF VREF RANGE
+ ACT15 ACT14 ACT13 ACT12 ACT11 ACT10 ACT9 ACT8 ACT7 ACT6 ACT5 ACT4 ACT3 ACT2 ACT1 ACT0
+ WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ WBL WBLB CLK RST_N START
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE OVERFLOW

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* in  = {act[15:0], range, dec, start, rst_n, clk}
* out = {act_q[15:0], range_q, overflow, count[7:0], done, integrate, rst_int_n, qrst_n}

ato_logic
+ [ACT15 ACT14 ACT13 ACT12 ACT11 ACT10 ACT9 ACT8 ACT7 ACT6 ACT5 ACT4 ACT3 ACT2 ACT1 ACT0
+  RANGE DEC START RST_N CLK]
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
+  done_d integrate_d rst_int_n_d qrst_n_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/beryl_seq_cosim.vvp"] delay=300p

ato_analog
+ [act_q15_d act_q14_d act_q13_d act_q12_d act_q11_d act_q10_d act_q9_d act_q8_d
+  act_q7_d act_q6_d act_q5_d act_q4_d act_q3_d act_q2_d act_q1_d act_q0_d
+  range_q_d overflow_d
+  count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  done_d integrate_d rst_int_n_d qrst_n_d]
+ [act_q15 act_q14 act_q13 act_q12 act_q11 act_q10 act_q9 act_q8
+  act_q7 act_q6 act_q5 act_q4 act_q3 act_q2 act_q1 act_q0
+  range_q OVERFLOW
+  COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+  DONE integrate rst_int_n qrst_n] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

* ---------------------------------------------------------------------------
* Kit cells between the logic and the column
* ---------------------------------------------------------------------------
* The logic's resets leave inverted, so its outputs are low at the operating
* point, and the inverters here restore them. COUNT, DONE and OVERFLOW leave
* the logic's bridge directly: kit buffers there cost a fifth of the
* transistor conversion's run time, because every count edge then sets the
* time step, and they drive no analog block.

xinv_rst  rst_int_n VSS VSS VDD VDD rst_int sky130_fd_sc_hd__inv_2
xinv_qrst qrst_n    VSS VSS VDD VDD qrst    sky130_fd_sc_hd__inv_2

xbuf_act0  act_q0  VSS VSS VDD VDD act_b0  sky130_fd_sc_hd__buf_2
xbuf_act1  act_q1  VSS VSS VDD VDD act_b1  sky130_fd_sc_hd__buf_2
xbuf_act2  act_q2  VSS VSS VDD VDD act_b2  sky130_fd_sc_hd__buf_2
xbuf_act3  act_q3  VSS VSS VDD VDD act_b3  sky130_fd_sc_hd__buf_2
xbuf_act4  act_q4  VSS VSS VDD VDD act_b4  sky130_fd_sc_hd__buf_2
xbuf_act5  act_q5  VSS VSS VDD VDD act_b5  sky130_fd_sc_hd__buf_2
xbuf_act6  act_q6  VSS VSS VDD VDD act_b6  sky130_fd_sc_hd__buf_2
xbuf_act7  act_q7  VSS VSS VDD VDD act_b7  sky130_fd_sc_hd__buf_2
xbuf_act8  act_q8  VSS VSS VDD VDD act_b8  sky130_fd_sc_hd__buf_2
xbuf_act9  act_q9  VSS VSS VDD VDD act_b9  sky130_fd_sc_hd__buf_2
xbuf_act10 act_q10 VSS VSS VDD VDD act_b10 sky130_fd_sc_hd__buf_2
xbuf_act11 act_q11 VSS VSS VDD VDD act_b11 sky130_fd_sc_hd__buf_2
xbuf_act12 act_q12 VSS VSS VDD VDD act_b12 sky130_fd_sc_hd__buf_2
xbuf_act13 act_q13 VSS VSS VDD VDD act_b13 sky130_fd_sc_hd__buf_2
xbuf_act14 act_q14 VSS VSS VDD VDD act_b14 sky130_fd_sc_hd__buf_2
xbuf_act15 act_q15 VSS VSS VDD VDD act_b15 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Column
* ---------------------------------------------------------------------------
* The logic's held RANGE and activations drive the column. The write lines
* go straight to the array.

xcol IREF VREF range_q
+ act_b0 act_b1 act_b2 act_b3 act_b4 act_b5 act_b6 act_b7
+ act_b8 act_b9 act_b10 act_b11 act_b12 act_b13 act_b14 act_b15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL WBLB CLK qrst rst_int integrate DEC VDD VSS beryl_column

.ends beryl_mac
