* Soatia startup: supply ramp with 500 uA mean photocurrent, time to a settled output
.include ../design/soatia_afe.spice
.param vdd=1.8 iavg=500u
.options klu

vdd VDD 0 pwl(0 0 1u {vdd})
iref VDD iref 20u
vth vth 0 {vdd/2}
xafe VDD 0 IN iref OUTP OUTN 0 0 0 0 0 0 vth cmpp cmpn soatia_afe
cload_p OUTP 0 150f
cload_n OUTN 0 150f

* photodiode, lit from the start
ipd VDD IN dc {iavg}
cpd IN VDD 250f

.control
save v(outp) v(outn) v(xafe.xfront.xloop.vsink) v(xafe.xfront.xloop.boost_off)
tran 5n 30u uic
meas tran vsink_final_v find v(xafe.xfront.xloop.vsink) at=30u
meas tran boost_release when v(xafe.xfront.xloop.boost_off)=0.8 rise=last
let boost_release_us = 1e6 * boost_release
print boost_release_us
wrdata startup.dat v(outp) v(outn)
.endc
.end
