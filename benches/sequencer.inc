* ---------------------------------------------------------------------------
* sequencer.inc  beryl_seq through d_cosim into the column
* ---------------------------------------------------------------------------
* Included by the whole-column benches, which provide clk, rst_n, start,
* range, the activations, the write lines, iref and vref.

* in = {dec, start, rst_n, clk}, out = {count[7:0], done, integrate, rst_int_n, qrst_n}

ato_logic [dec start rst_n clk] [dec_d start_d rst_n_d clk_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

asequencer [dec_d start_d rst_n_d clk_d]
+ [count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  done_d integrate_d rst_int_n_d qrst_n_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/beryl_seq_cosim.vvp"] delay=300p

ato_analog
+ [count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+  done_d integrate_d rst_int_n_d qrst_n_d]
+ [count7 count6 count5 count4 count3 count2 count1 count0
+  done integrate rst_int_n qrst_n] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

xinv_rst  rst_int_n 0 0 vdd vdd rst_int sky130_fd_sc_hd__inv_2
xinv_qrst qrst_n    0 0 vdd vdd qrst    sky130_fd_sc_hd__inv_2

xcol iref vref range
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wbl wblb clk qrst rst_int integrate dec vdd 0 beryl_column
