* Test sequencer in ngspice's d_cosim, between the tester's pins and the receiver's
.subckt seq_tester clk_a rst_a start_a test_a cmpp_a cmpn_a d3_a d2_a d1_a d0_a strobe_a done pass
+ r7_a r6_a r5_a r4_a r3_a r2_a r1_a r0_a
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/soatia_seq.vvp"] delay=10p
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
aseq_in [clk_a rst_a start_a test_a cmpp_a cmpn_a] [clk rst_n start test cmpp cmpn] seq_in
aseq [clk rst_n start test cmpp cmpn]
+ [code3 code2 code1 code0 strobe done_d pass_d result7 result6 result5 result4 result3 result2 result1 result0]
+ seq_cosim
aseq_out [code3 code2 code1 code0 strobe done_d pass_d result7 result6 result5 result4 result3 result2 result1 result0]
+ [d3_a d2_a d1_a d0_a strobe_a done pass r7_a r6_a r5_a r4_a r3_a r2_a r1_a r0_a] seq_out
.ends
