* Soatia test_dac_off: DAC leakage into IOUT with TEST low, and the capacitance it adds there
.param vdd=1.8

* TEST low also turns off the bias block's DAC bias, as in the receiver
vdd VDD 0 {vdd}
iref VDD iref 20u
xbuf_test 0 0 0 VDD VDD test sky130_fd_sc_hd__buf_2
xbias VDD 0 iref test vcas vtail vloop vi0 VDD idac vbp bias

* codes at full scale, so every unit's switch would steer into IOUT
vcode code_in 0 {vdd}
xbuf_d0 code_in 0 0 VDD VDD d0 sky130_fd_sc_hd__buf_2
xbuf_d1 code_in 0 0 VDD VDD d1 sky130_fd_sc_hd__buf_2
xbuf_d2 code_in 0 0 VDD VDD d2 sky130_fd_sc_hd__buf_2
xbuf_d3 code_in 0 0 VDD VDD d3 sky130_fd_sc_hd__buf_2
vout iout 0 dc 0.6 ac 1
xdac VDD 0 iout test d0 d1 d2 d3 idac test_dac

* leakage over the input's range
.control
dc vout 0.2 0.9 0.01
let leak_na = vecmax(abs(i(vout))) * 1e9
print leak_na

* capacitance from the imaginary admittance at 100 MHz, at IOUT of 0.2, 0.6 and 0.9 V
foreach level 0.2 0.6 0.9
  alter vout dc = $level
  ac lin 1 100meg 100meg
  let cap_ff = -imag(i(vout)) / (2 * pi * 100e6) * 1e15
  print cap_ff
end
.endc
.end
