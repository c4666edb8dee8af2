* Soatia lightstep: the mean light steps 5 -> 500 -> 5 uA, the 10 uA eye 10 us after each step
.include rx_idle.spice
.include ../build/stim/lightstep_up.spice
.include ../build/stim/lightstep_down.spice
.param vdd=1.8
.options klu

vdd VDD 0 {vdd}
xrx VDD 0 IN OUTP OUTN rx_idle

* photodiode: the mean light, and 10 uA pp PRBS for the two patterns that end 10 us
* after each step
ilight VDD IN pwl(0 5u 1u 5u 1.001u 500u 12u 500u 12.001u 5u)
xprbs_up VDD IN lightstep_up
xprbs_down VDD IN lightstep_down
cpd IN VDD 250f

* Between the windows the loop only sees the mean, so the steps are long and the
* windows alone need a fine time step.
.control
save v(outp) v(outn) v(xrx.xafe.xfront.xloop.vsink)
tran 25p 22u 0 2n
meas tran vsink_5ua_v find v(xrx.xafe.xfront.xloop.vsink) at=1u
meas tran vsink_500ua_v find v(xrx.xafe.xfront.xloop.vsink) at=12u
meas tran vsink_end_v find v(xrx.xafe.xfront.xloop.vsink) at=22u
let outp = v(outp)
let outn = v(outn)
wrdata lightstep.dat outp outn
.endc
.end
