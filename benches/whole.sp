* Soatia whole: PRBS at 10 uA with an open eye, then the production test sequence
.include ../design/soatia_afe.spice
.include seq_tester.spice
.include ../build/stim/whole_light.spice
.param vdd=1.8
.options klu

vdd VDD 0 {vdd}
iref VDD iref 20u
vvth vth 0 {vdd/2}
xafe VDD 0 IN iref OUTP OUTN test_a d0_a d1_a d2_a d3_a strobe_a vth cmpp_a cmpn_a soatia_afe
cload_p OUTP 0 150f
cload_n OUTN 0 150f

* Photodiode: two PRBS patterns at 10 uA, then the light holds its mean. The loop
* has nulled that mean, and TEST freezes it as the tester's dark run would.
xpd VDD IN whole_light
cpd IN VDD 250f

* Tester pins: 50 MHz clock, reset, TEST after the data, then START 2 us later, as
* the tester procedure waits. The clock pauses from 110 ns until just before START,
* since the idle sequencer ignores it and its edges only cost time steps.
vclk clk_a clk_b PULSE(0 {vdd} 10n 100p 100p 9.9n 20n 5)
vclk_seq clk_b 0 PULSE(0 {vdd} 2.41u 100p 100p 9.9n 20n)
vrst rst_a 0 PWL(0 0 25n 0 25.1n {vdd})
vtest test_a 0 PWL(0 0 445n 0 445.1n {vdd})
vstart start_a 0 PWL(0 0 2.445u 0 2.4451u {vdd} 2.485u {vdd} 2.4851u 0)

* sequencer
xseq clk_a rst_a start_a test_a cmpp_a cmpn_a d3_a d2_a d1_a d0_a strobe_a done pass
+ res7 res6 res5 res4 res3 res2 res1 res0 seq_tester

.control
save v(outp) v(outn) v(pass) v(done)

* Threshold at the output common mode of the operating point, as the tester's DC
* pass would find it. The co-simulated sequencer can't run a second analysis, so the
* transient stops just after its operating point, sets VTH and resumes.
stop when time > 1n
tran 100p 3.0u 0 200p
let vth_set = (v(outp)[length(v(outp)) - 1] + v(outn)[length(v(outn)) - 1]) / 2
print vth_set
alter vvth dc = vth_set
delete all
resume
wrdata whole_eye.dat v(outp) v(outn)
wrdata whole_test.dat v(pass) v(done)
.endc
.end
