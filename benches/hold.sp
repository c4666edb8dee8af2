* Soatia hold: TEST held for 300 us, drift of OUTP - OUTN at a fixed code
.include ../design/soatia_afe.spice
.param vdd=1.8

vdd VDD 0 {vdd}
vth vth 0 {vdd/2}
iref VDD iref 20u
xafe VDD 0 in iref outp outn test d0 d0 d0 d0 0 vth cmpp cmpn soatia_afe
cpd in VDD 250f
cload_p outp 0 150f
cload_n outn 0 150f

* Dark receiver nulled at the operating point. TEST rises at 50 ns, code 15 sets the
* top of the span, then code 0, where the sequencer rests between runs, is held for
* 300 us, far longer than the 2.5 us that one read of the tester procedure holds it.
vtest test 0 pwl(0 0 50n 0 50.1n {vdd})
vcode d0 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)

.control
save v(outp) v(outn)
tran 10n 303u 0 0.25u
let diff = v(outp) - v(outn)
meas tran level_15 avg diff from=2u to=3u
meas tran level_0 avg diff from=4u to=5u
meas tran highest max diff from=5u to=303u
meas tran lowest min diff from=5u to=303u
let span_mv = 1e3 * (level_15 - level_0)
let rise = highest - level_0
let fall = level_0 - lowest
let drift_mv = 1e3 * (rise + fall + abs(rise - fall)) / 2
let drift_pct = 100 * drift_mv / span_mv
print span_mv drift_mv drift_pct
.endc
.end
