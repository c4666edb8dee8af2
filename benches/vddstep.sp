* Soatia vddstep: a supply step in data mode, OUT against ROUT and the differential output
.include rx_idle.spice
.param vdd=1.8 iavg=5u step=50m
.options klu

* 50 mV step with a 1 ns edge, after the operating point has settled
vdd VDD 0 pwl(0 {vdd} 100n {vdd} 101n {vdd + step})
xrx VDD 0 IN OUTP OUTN rx_idle
ipd VDD IN dc {iavg}
cpd IN VDD 250f

* The photodiode's cathode is on VDD, so the edge itself pushes 12.5 uA through its
* 250 fF into IN for 1 ns, as light would. The core figures start 1 ns after the edge,
* and the slicer's 10 ns after it, once that kick has left the post-amplifier. Both run
* for 4 us, long enough for the offset loop to take back what the I_s reference moves.
.control
save v(outp) v(outn) v(xrx.xafe.out) v(xrx.xafe.rout)
tran 50p 4u 0 1n
let diff = v(outp) - v(outn)
let core = v(xrx.xafe.out) - v(xrx.xafe.rout)
meas tran diff_before avg diff from=80n to=100n
meas tran core_before avg core from=80n to=100n
meas tran out_before avg v(xrx.xafe.out) from=80n to=100n
meas tran out_after avg v(xrx.xafe.out) from=3.9u to=4u
let diff_dev = abs(diff - diff_before)
let core_dev = abs(core - core_before)
meas tran diff_peak max diff_dev from=102n to=4u
meas tran core_peak max core_dev from=102n to=4u
meas tran slicer_peak max diff_dev from=111n to=4u
let diff_step_mv = diff_peak * 1e3
let core_step_mv = core_peak * 1e3
let out_step_mv = (out_after - out_before) * 1e3
let slicer_step_mv = slicer_peak * 1e3
print diff_step_mv core_step_mv out_step_mv slicer_step_mv
.endc
.end
