* Soatia test entry: dark power-up, TEST at 20 us, then the production sequence to PASS
.include ../design/soatia_afe.spice
.include seq_tester.spice
.param vdd=1.8
.options klu

vdd VDD 0 pwl(0 0 1u {vdd})
iref VDD iref 20u
vvth vth 0 {vdd/2}
xafe VDD 0 IN iref OUTP OUTN test_a d0_a d1_a d2_a d3_a strobe_a vth cmpp_a cmpn_a soatia_afe
cload_p OUTP 0 150f
cload_n OUTN 0 150f

* dark photodiode
cpd IN VDD 250f

* Tester pins. TEST rises 20 us after power-up, the earliest the tester procedure
* allows, and START 2 us later. The clock must run through the reset, or the
* co-simulated sequencer never leaves its unknown state. It then pauses from 110 ns
* until just before TEST, since the idle sequencer ignores it and its edges only
* cost time steps.
vclk clk_a clk_b PULSE(0 {vdd} 10n 100p 100p 9.9n 20n 5)
vclk_test clk_b 0 PULSE(0 {vdd} 19.81u 100p 100p 9.9n 20n)
vrst rst_a 0 PWL(0 0 25n 0 25.1n {vdd})
vtest test_a 0 PWL(0 0 20u 0 20.0001u {vdd})
vstart start_a 0 PWL(0 0 22u 0 22.0001u {vdd} 22.04u {vdd} 22.0401u 0)

* sequencer
xseq clk_a rst_a start_a test_a cmpp_a cmpn_a d3_a d2_a d1_a d0_a strobe_a done pass
+ res7 res6 res5 res4 res3 res2 res1 res0 seq_tester

.control
save v(outp) v(outn) v(pass) v(done) v(vdd)

* Threshold at the output common mode just before TEST, as the tester's DC pass
* would find it on a part that has nulled.
stop when time > 19.9u
tran 10n 23u uic
let null_diff_mv = 1e3 * (v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1])
let vth_set = (v(outp)[length(v(outp)) - 1] + v(outn)[length(v(outn)) - 1]) / 2
print null_diff_mv vth_set
alter vvth dc = vth_set
delete all
resume

meas tran done_v find v(done) at=23u
meas tran pass_v find v(pass) at=23u
meas tran supply_v find v(vdd) at=23u
let entry_pass = (done_v gt supply_v / 2) * (pass_v gt supply_v / 2)
print entry_pass
.endc
.end
