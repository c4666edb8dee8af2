* Soatia test_dac_dc: DAC codes, LSB, linearity and output compliance
.param vdd=1.8
.csparam vdd={vdd}

* the DAC biased by the bias block from the bench's 20 uA reference, as in the receiver
vdd VDD 0 {vdd}
iref VDD iref 20u
vtest test_in 0 {vdd}
xbuf_test test_in 0 0 VDD VDD test sky130_fd_sc_hd__buf_2
xbias VDD 0 iref test vcas vtail vloop vi0 VDD idac vbp bias

* code inputs through kit buffers, output held at 0.6 V
vd0 d0_in 0 0
vd1 d1_in 0 0
vd2 d2_in 0 0
vd3 d3_in 0 0
xbuf_d0 d0_in 0 0 VDD VDD d0 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_in 0 0 VDD VDD d1 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_in 0 0 VDD VDD d2 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_in 0 0 VDD VDD d3 sky130_fd_sc_hd__buf_2
vout iout 0 0.6
xdac VDD 0 iout test d0 d1 d2 d3 idac test_dac

* every code
.control
let current = vector(16)
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alter vd0 dc = vdd * bit0
  alter vd1 dc = vdd * bit1
  alter vd2 dc = vdd * bit2
  alter vd3 dc = vdd * bit3
  op
  let current[code] = i(vout)
  destroy
  let code = code + 1
end
let current_ua = current * 1e6

* LSB from the line through codes 0 and 15, nonlinearity against that line
let full_scale_ua = current_ua[15]
let zero_ua = current_ua[0]
let lsb_ua = (current_ua[15] - current_ua[0]) / 15
let lsb_error_pct = 100 * (lsb_ua - 10) / 10
let inl_worst = 0
let code = 0
while code < 16
  let inl = abs(current_ua[code] - current_ua[0] - code * lsb_ua)
  if inl gt inl_worst
    let inl_worst = inl
  end
  let code = code + 1
end
let inl_pct_fs = 100 * inl_worst / full_scale_ua
print full_scale_ua zero_ua lsb_ua lsb_error_pct inl_pct_fs

* full scale from 0.3 V to 0.9 V, spread against the value at 0.6 V
dc vout 0.3 0.9 0.01
let sweep = i(vout)
let compliance_pct = 100 * (vecmax(sweep) - vecmin(sweep)) / sweep[30]
print compliance_pct
.endc
.end
