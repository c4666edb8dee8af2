* Soatia strongarm_cin: comparator input capacitance while idle, at 100 MHz
* input common mode placed by level, as in strongarm_decide
.param vdd=1.8 level=0
.param vcm={vdd - 0.62 + level * 0.46}
* The sweep needs {level} written out, so it is handed to the control section too.
.csparam level={level}

vdd VDD 0 {vdd}
xclk 0 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm} ac 0
xcmp VDD 0 inp inn clk q strongarm
xbuf q 0 0 VDD VDD out sky130_fd_sc_hd__buf_2

* capacitance from the imaginary part of the admittance
.control
ac lin 1 100meg 100meg
let cin_inp_ff = -imag(i(vinp)) / (2 * pi * 100e6) * 1e15
print cin_inp_ff
alter vinp ac 0
alter vinn ac 1
ac lin 1 100meg 100meg
let cin_inn_ff = -imag(i(vinn)) / (2 * pi * 100e6) * 1e15
print cin_inn_ff
.endc
.end
