* Soatia seq_cosim: the sequencer in d_cosim alone, one passing sequence, then one with VTH above every level
* The comparators are behavioural here, levels linear in the code, so only the wrapper
* and the sequencer are under test; the whole and test_entry benches run the same
* wrapper (seq_tester.spice) with the transistor comparators. make build writes the Icarus image.

.param vdd=1.8

* sequencer between analog nodes
.include seq_tester.spice
xseq clk_a rst_a start_a test_a cmpp_a cmpn_a d3_a d2_a d1_a d0_a strobe_a done_a pass_a
+ r7_a r6_a r5_a r4_a r3_a r2_a r1_a r0_a seq_tester

* tester
vclk clk_a 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst rst_a 0 PWL(0 0 45n 0 45.1n {vdd})
vtest test_a 0 PWL(0 0 50n 0 50.1n {vdd})
vstart start_a 0 PWL(0 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 815n 0 815.1n {vdd} 835n {vdd} 835.1n 0)
vvth vth 0 PWL(0 1.1 750n 1.1 750.1n 1.5)

* comparators: DC levels linear in the code, latched on STROBE
.model cmp_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cmp_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=10p fall_delay=10p
boutp outp 0 V = 1.1 + 0.014 * ((8 * v(d3_a) + 4 * v(d2_a) + 2 * v(d1_a) + v(d0_a)) / {vdd} - 7.5)
boutn outn 0 V = 1.1 - 0.014 * ((8 * v(d3_a) + 4 * v(d2_a) + 2 * v(d1_a) + v(d0_a)) / {vdd} - 7.5)
bdecp above_p 0 V = {vdd/2} + 100 * (v(outp) - v(vth))
bdecn above_n 0 V = {vdd/2} + 100 * (v(outn) - v(vth))
vlow low_a 0 0
acomparator [above_p above_n strobe_a low_a] [decide_p decide_n latch_clock low] cmp_in
alatchp decide_p latch_clock low low cmpp_latch cmpp_latch_b latch
alatchn decide_n latch_clock low low cmpn_latch cmpn_latch_b latch
alatch_out [cmpp_latch cmpn_latch] [cmpp_a cmpn_a] cmp_out

.control
set num_threads=1
tran 100p 1.5u
meas tran pass_first find v(pass_a) at=700n
meas tran done_first find v(done_a) at=700n
meas tran code3_first find v(d3_a) at=700n
meas tran code0_first find v(d0_a) at=700n
meas tran pass_second find v(pass_a) at=1.45u
meas tran done_second find v(done_a) at=1.45u
meas tran bit0_first find v(r0_a) at=700n
meas tran bit1_first find v(r1_a) at=700n
meas tran bit2_first find v(r2_a) at=700n
meas tran bit3_first find v(r3_a) at=700n
meas tran bit4_first find v(r4_a) at=700n
meas tran bit5_first find v(r5_a) at=700n
meas tran bit6_first find v(r6_a) at=700n
meas tran bit7_first find v(r7_a) at=700n

* a missing or stale Icarus image leaves every output low without an error
if done_first lt 0.9
  echo "error: DONE never rose, is build/cosim/soatia_seq.vvp built?"
  quit 1
end

let result_code = (bit0_first gt 0.9) + 2 * (bit1_first gt 0.9) + 4 * (bit2_first gt 0.9) + 8 * (bit3_first gt 0.9)
let result_code = result_code + 16 * (bit4_first gt 0.9) + 32 * (bit5_first gt 0.9) + 64 * (bit6_first gt 0.9) + 128 * (bit7_first gt 0.9)
let pass_seen = (pass_first gt 0.9) * (code3_first lt 0.9) * (code0_first lt 0.9)
let pass_with_high_vth = (pass_second gt 0.9) + (done_second lt 0.9)
let sequence_ok = pass_seen * (result_code eq 90) * (1 - pass_with_high_vth)
echo "pass_seen = $&pass_seen"
echo "result_code = $&result_code"
echo "pass_with_high_vth = $&pass_with_high_vth"
echo "sequence_ok = $&sequence_ok"
.endc

.end
