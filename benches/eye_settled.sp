* Soatia eye after the offset loop has nulled: 1 mA and 10 uA PRBS, VSINK placed at the null
.include rx_idle.spice
.include ../build/stim/prbs7_light.spice
.param vdd=1.8 light=1 vsink_start=0.9 vz_start=0.6
.options klu

vdd VDD 0 {vdd}
xrx VDD 0 in outp outn rx_idle

* Photodiode: 1 mA PRBS scaled by light, so that the same receiver takes 10 uA
* (light = 0.01) after a reset.
xpd VDD in prbs7_light
cpd in VDD 250f

* The loop takes tens of microseconds to null under 1 mA PRBS, far longer than a bench
* can run, so the integrator is started near the null instead. Every run starts from
* the operating point with VSINK held at vsink_start (.ic) and then released, and a
* secant search places VSINK where the mean differential over the window is zero. The
* bias filters (VBP, VI0 and VCAS, near 0.4 us) still move during the run, so the
* search and the eye use the same two patterns. The integrator is a Miller capacitor
* from VSINK to vz, so vz is held too, at the level of the operating point; with VSINK
* alone held, the second stage's gate would start at a rail.
.ic v(xrx.xafe.xfront.xloop.vsink)={vsink_start} v(xrx.xafe.xfront.xloop.vz)={vz_start}

.control
save v(outp) v(outn) v(xrx.xafe.xfront.xloop.vsink) v(xrx.xafe.xfront.xloop.vz)

* window: 16 bits after the lead to the end of the second pattern
let window_start = 5e-9 + 16 / 622.08e6
let window_stop = 5e-9 + 254 / 622.08e6
set window_start = "$&window_start"
set window_stop = "$&window_stop"

* start: the loop's operating point at the mean of the 1 mA stimulus
op
let vsink_op_v = v(xrx.xafe.xfront.xloop.vsink)
let vz_op_v = v(xrx.xafe.xfront.xloop.vz)
print vsink_op_v vz_op_v
set vz_now = "$&vz_op_v"
alterparam vz_start = $vz_now
set vsink_now = "$&vsink_op_v"
set vsink_last = "$vsink_now"
set start_level = "$vsink_now"
set mean_last = "0"
set search_runs = "0"

* null search, six runs at most; the last run is the measured one
repeat 6
  alterparam vsink_start = $vsink_now
  reset
  tran 25p 414n 0 50p
  let diff = v(outp) - v(outn)
  meas tran search_diff avg diff from=$window_start to=$window_stop
  wrdata eye_settled_1m.dat v(outp) v(outn)
  let runs = $search_runs + 1
  set search_runs = "$&runs"
  let vsink_run = $vsink_now
  echo "null search: run $search_runs, VSINK $vsink_now V, mean differential $&search_diff V"
  if abs(search_diff) < 0.5e-3
    break
  end

  * OUTP - OUTN falls by 0.5 to 2 V for every volt that VSINK rises, steepest near
  * the null, so the first step is a cautious one; the secant takes over from the second.
  let vsink_previous = $vsink_last
  let mean_previous = $mean_last
  if runs eq 1
    let vsink_next = vsink_run + 0.55 * search_diff
  else
    let vsink_next = vsink_run - search_diff * (vsink_run - vsink_previous) / (search_diff - mean_previous)
  end
  set vsink_last = "$&vsink_run"
  set mean_last = "$&search_diff"
  set vsink_now = "$&vsink_next"
end
let search_runs = $search_runs
let vsink_null_v = vsink_run
let vsink_shift_mv = 1e3 * (vsink_null_v - $start_level)
print search_runs vsink_null_v vsink_shift_mv

* 10 uA from its own operating point, one pattern for the common mode
alterparam light = 0.01
reset
op
let vsink_op_10ua = v(xrx.xafe.xfront.xloop.vsink)
let vz_op_10ua = v(xrx.xafe.xfront.xloop.vz)
set vsink_now = "$&vsink_op_10ua"
set vz_now = "$&vz_op_10ua"
alterparam vsink_start = $vsink_now
alterparam vz_start = $vz_now
reset
tran 25p 210n 0 50p
wrdata eye_settled_10u.dat v(outp) v(outn)
.endc
.end
