* Soatia strongarm_decide: both comparators decide 5 mV, with delay and idle current
.option method=gear

* Input common mode as a place in the receiver's output range: level 0 is 0.62 V below
* the supply, level 1 is 0.16 V below it, the ends of OUTP and OUTN over the test codes.
.param vdd=1.8 level=0 step=5m
.param vcm={vdd - 0.62 + level * 0.46}
.csparam vcm={vcm}
* The sweep needs {level} written out, so it is handed to the control section too.
.csparam level={level}
.csparam vdd={vdd}

* supplies, the comparators on their own
vdd VDD 0 {vdd}
vdda vdda 0 {vdd}

* Strobe through a kit buffer, one decision every 40 ns, high for 20 ns. The strobes
* stop after nine decisions, so the idle current is read after 100 ns of rest.
vpulse pulse 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
bstrobe strobe_in 0 v = time < 360n ? v(pulse) : 0
xclk strobe_in 0 0 VDD VDD clk sky130_fd_sc_hd__buf_2

* Receiver outputs through the post-amplifier's load resistor with 150 fF. The difference alternates, so both
* outputs toggle on every decision.
vdiff diff 0 pwl(0 -30m 39.9n -30m 40n {step} 79.9n {step} 80n {-step} 119.9n {-step} 120n {step}
+ 159.9n {step} 160n {-step} 199.9n {-step} 200n {step} 239.9n {step} 240n {-step} 279.9n {-step}
+ 280n {6*step} 319.9n {6*step} 320n {-6*step})
evp srcp 0 vol='vcm + v(diff)'
evn srcn 0 vol='vcm - v(diff)'
xrsp outp srcp 0 sky130_fd_pr__res_high_po W=5.73 L=4
csp outp 0 150f
xrsn outn srcn 0 sky130_fd_pr__res_high_po W=5.73 L=4
csn outn 0 150f
vth vth 0 {vcm}

* both comparators as in the receiver, each into a kit buffer
xcmpp vdda 0 outp vth clk qp strongarm
xcmpn vdda 0 outn vth clk qn strongarm
xbufp qp 0 0 VDD VDD cmpp sky130_fd_sc_hd__buf_2
xbufn qn 0 0 VDD VDD cmpn sky130_fd_sc_hd__buf_2

.control
save v(clk) v(qp) v(qn) i(vdda)
tran 10p 470n 0 100p
meas tran idle_current avg i(vdda) from=440n to=470n
let idle_na = abs(idle_current) * 1e9
print idle_na

* decisions from the waveforms on a fixed 10 ps grid
linearize v(clk) v(qp) v(qn)
let dt = 10p
let half = vdd / 2
let errors = 0
let worst_delay = 0

* decisions 1 to 8, the first strobe only sets the latch
let k = 1
while k <= 8
  let t_edge = 10n + 40n * k
  let expect_p = k - 2 * floor(k / 2)
  let i_edge = floor(t_edge / dt + 0.5)
  let i_late = floor((t_edge + 5n) / dt + 0.5)
  let i_hold = floor((t_edge + 39n) / dt + 0.5)

  * each output 5 ns after the edge and again just before the next one
  if (qp[i_late] gt half) ne expect_p
    let errors = errors + 1
  end
  if (qn[i_late] gt half) eq expect_p
    let errors = errors + 1
  end
  if (qp[i_hold] gt half) ne expect_p
    let errors = errors + 1
  end
  if (qn[i_hold] gt half) eq expect_p
    let errors = errors + 1
  end

  * Delay from the strobe crossing half supply to QP crossing it. A QP that never
  * crosses before the next strobe counts as the whole 39 ns.
  let i = i_edge
  let i_clk = i_late
  while (i < i_late) and (i_clk eq i_late)
    if clk[i] gt half
      let i_clk = i
    end
    let i = i + 1
  end
  let i = i_clk
  let i_cross = i_hold
  while (i < i_hold) and (i_cross eq i_hold)
    if (qp[i] gt half) eq expect_p
      let i_cross = i
    end
    let i = i + 1
  end
  let delay = (i_cross - i_clk) * dt
  if delay gt worst_delay
    let worst_delay = delay
  end
  let k = k + 1
end

let delay_ns = worst_delay * 1e9
print errors delay_ns vcm
.endc
.end
