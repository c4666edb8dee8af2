* Soatia eye: 2^7-1 PRBS at 10 uA and at 1 mA peak-to-peak, each from its own mean
.include rx_idle.spice
.include ../build/stim/prbs7_10u.spice
.include ../build/stim/prbs7_1m.spice
.param vdd=1.8
.options klu

vdd VDD 0 {vdd}

* 10 uA receiver
xrx_low VDD 0 in_low outp_low outn_low rx_idle
xpd_low VDD in_low prbs7_10u
cpd_low in_low VDD 250f

* 1 mA receiver
xrx_high VDD 0 in_high outp_high outn_high rx_idle
xpd_high VDD in_high prbs7_1m
cpd_high in_high VDD 250f

.control
save v(outp_low) v(outn_low) v(outp_high) v(outn_high) v(in_high)
save v(xrx_high.xafe.xfront.xpostamp.tail)
save v(xrx_high.xafe.xfront.xloop.boost_on) v(xrx_low.xafe.xfront.xloop.dark_on_b)
save v(xrx_high.xafe.xfront.xloop.slow_up) v(xrx_high.xafe.xfront.xloop.slow_dn)
tran 25p 620n 0 50p
meas tran tail_min_v min v(xrx_high.xafe.xfront.xpostamp.tail) from=100n to=620n
meas tran in_1ma_min_v min v(in_high) from=100n to=620n

* The fast detector may fire in long runs; the boost needs the slow one too, which
* must stay at VSS through the 1 mA eye.
meas tran boost_on_1ma_max_v max v(xrx_high.xafe.xfront.xloop.boost_on) from=0 to=620n
meas tran slow_up_1ma_max_v max v(xrx_high.xafe.xfront.xloop.slow_up) from=0 to=620n
meas tran slow_dn_1ma_max_v max v(xrx_high.xafe.xfront.xloop.slow_dn) from=0 to=620n

* near dark, the start-up aid's switch drive must stay at VDD through the 10 uA eye
meas tran dark_aid_10ua_min_v min v(xrx_low.xafe.xfront.xloop.dark_on_b) from=0 to=620n
let outp = v(outp_low)
let outn = v(outn_low)
wrdata eye_10u.dat outp outn
let outp = v(outp_high)
let outn = v(outn_high)
wrdata eye_1m.dat outp outn
.endc
.end
