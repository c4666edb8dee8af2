* Soatia strongarm_offset: input-referred offset by a successive-approximation search
* input common mode placed by level, as in strongarm_decide
.param vdd=1.8 level=0
.param vcm={vdd - 0.62 + level * 0.46}
.csparam vdd={vdd}
.csparam vcm={vcm}
* The sweep needs {level} written out, so it is handed to the control section too.
.csparam level={level}

* Every pass restarts from the operating point, the comparator's longest idle state.
* The input sees the post-amplifier's load resistor with 150 fF, so kickback
* is in the figure.
vdd VDD 0 {vdd}
vstrobe strobe_in 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
xclk strobe_in 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2
vth vth 0 {vcm}
vin src 0 {vcm}
xrin inp src 0 sky130_fd_pr__res_high_po W=5.73 L=4
cin inp 0 150f
xcmp VDD 0 inp vth clk q strongarm
xbuf q 0 0 VDD VDD out sky130_fd_sc_hd__buf_2

* eight passes from 16 mV down to 0.125 mV, each decision read 9 ns after the strobe
.control
let offset = 0
let step = 16m
let pass = 1
while pass <= 8
  alter vin dc = vcm + offset
  tran 20p 10n
  let decision = v(q)
  if decision[length(decision) - 1] gt vdd / 2
    let offset = offset - step
  else
    let offset = offset + step
  end
  destroy
  let step = step / 2
  let pass = pass + 1
end

let offset_mv = offset * 1e3
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_abs_mv
.endc
.end
