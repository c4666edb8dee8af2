* Soatia dark: power-up without light, the dark aid's state and the sink after it lets go
.include ../design/soatia_afe.spice
.param vdd=1.8
.options klu

vdd VDD 0 pwl(0 0 1u {vdd})
iref VDD iref 20u
vth vth 0 {vdd/2}
xfront VDD 0 IN iref OUTP OUTN 0 0 0 0 0 0 vth cmpp cmpn out out rout rout sink soatia_front
cload_p OUTP 0 150f
cload_n OUTN 0 150f

* photodiode, dark
cpd IN VDD 250f

* sink current
vprb IN sink dc 0

.control
save v(outp) v(outn) v(xfront.xloop.dark_on_b) i(vprb)
tran 10n 15u uic
meas tran aid_release when v(xfront.xloop.dark_on_b)=0.8 rise=last
meas tran aid_end_v find v(xfront.xloop.dark_on_b) at=15u
meas tran sink_end find i(vprb) at=15u
meas tran outp_end find v(outp) at=15u
meas tran outn_end find v(outn) at=15u
let aid_off = aid_end_v gt 0.8
let sink_ua = 1e6 * sink_end
let diff_end_mv = 1e3 * (outp_end - outn_end)
let aid_release_us = 1e6 * aid_release
print aid_off aid_release_us sink_ua diff_end_mv
.endc
.end
