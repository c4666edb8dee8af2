* Soatia eye after the longest runs of 2^15-1 PRBS (15 ones, 14 zeros) at 300 uA and 1 mA peak-to-peak
.include rx_idle.spice
.include ../build/stim/prbs15_300u.spice
.include ../build/stim/prbs15_1m.spice
.param vdd=1.8
.options klu

vdd VDD 0 {vdd}

xrx_mid VDD 0 in_mid outp_mid outn_mid rx_idle
xpd_mid VDD in_mid prbs15_300u
cpd_mid in_mid VDD 250f

xrx_high VDD 0 in_high outp_high outn_high rx_idle
xpd_high VDD in_high prbs15_1m
cpd_high in_high VDD 250f

.control
save v(outp_mid) v(outn_mid) v(outp_high) v(outn_high)
save v(xrx_mid.xafe.xfront.xloop.boost_on) v(xrx_high.xafe.xfront.xloop.boost_on)
save v(xrx_mid.xafe.xfront.xloop.slow_up) v(xrx_high.xafe.xfront.xloop.slow_up)
save v(xrx_mid.xafe.xfront.xloop.vsink) v(xrx_high.xafe.xfront.xloop.vsink)
tran 25p 461n 0 50p

* the runs cover bits 127 to 155, from 209.2 to 255.8 ns
meas tran boost_on_300ua_max_v max v(xrx_mid.xafe.xfront.xloop.boost_on) from=0 to=461n
meas tran boost_on_1ma_max_v max v(xrx_high.xafe.xfront.xloop.boost_on) from=0 to=461n

* the fast detector may fire in a run; the boost also needs the slow one
meas tran slow_up_300ua_max_v max v(xrx_mid.xafe.xfront.xloop.slow_up) from=0 to=461n
meas tran slow_up_1ma_max_v max v(xrx_high.xafe.xfront.xloop.slow_up) from=0 to=461n
meas tran vsink_300ua_before_v find v(xrx_mid.xafe.xfront.xloop.vsink) at=209n
meas tran vsink_300ua_after_v find v(xrx_mid.xafe.xfront.xloop.vsink) at=260n
meas tran vsink_1ma_before_v find v(xrx_high.xafe.xfront.xloop.vsink) at=209n
meas tran vsink_1ma_after_v find v(xrx_high.xafe.xfront.xloop.vsink) at=260n
let vsink_300ua_step_mv = 1e3 * (vsink_300ua_after_v - vsink_300ua_before_v)
let vsink_1ma_step_mv = 1e3 * (vsink_1ma_after_v - vsink_1ma_before_v)
print vsink_300ua_step_mv vsink_1ma_step_mv
let outp = v(outp_mid)
let outn = v(outn_mid)
wrdata prbs15_300u.dat outp outn
let outp = v(outp_high)
let outn = v(outn_high)
wrdata prbs15_1m.dat outp outn
.endc
.end
