* Soatia test_dac_enable: DAC start-up when TEST rises, full scale into 0.6 V
.option method=gear
.param vdd=1.8

* TEST rises at 50 ns and turns on the bias block's DAC bias and the DAC together
vdd VDD 0 {vdd}
iref VDD iref 20u
vtest_in test_in 0 pwl(0 0 50n 0 50.1n {vdd})
xbuf_test test_in 0 0 VDD VDD test sky130_fd_sc_hd__buf_2
xbias VDD 0 iref test vcas vtail vloop vi0 VDD idac vbp bias
vcode code_in 0 {vdd}
xbuf_d0 code_in 0 0 VDD VDD d0 sky130_fd_sc_hd__buf_2
xbuf_d1 code_in 0 0 VDD VDD d1 sky130_fd_sc_hd__buf_2
xbuf_d2 code_in 0 0 VDD VDD d2 sky130_fd_sc_hd__buf_2
xbuf_d3 code_in 0 0 VDD VDD d3 sky130_fd_sc_hd__buf_2
vout iout 0 0.6
xdac VDD 0 iout test d0 d1 d2 d3 idac test_dac

* A copy with TEST held high gives the full scale of the operating point. The
* transient must reach it, since an operating point can hide a bias that never starts.
iref_held VDD iref_held 20u
xbias_held VDD 0 iref_held VDD vcas_held vtail_held vloop_held vi0_held VDD idac_held vbp_held bias
vout_held iout_held 0 0.6
xdac_held VDD 0 iout_held VDD d0 d1 d2 d3 idac_held test_dac

.control
save i(vout) i(vout_held)
tran 1n 2.05u 0 2n
let iout = i(vout)
meas tran idle_current avg iout from=10n to=45n
meas tran settled_2us find iout at=2.05u
meas tran held find i(vout_held) at=2.05u
let threshold = 0.99 * held
meas tran reach when iout=$&threshold rise=1
let idle_na = abs(idle_current) * 1e9
let current_2us_ua = settled_2us * 1e6
let full_scale_ua = held * 1e6
let start_error_pct = 100 * abs(settled_2us - held) / held
let reach_ns = (reach - 50n) * 1e9
print idle_na current_2us_ua full_scale_ua start_error_pct reach_ns
.endc
.end
