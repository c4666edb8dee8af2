* Soatia testmode: DC levels at the four test codes against the 10 MHz transimpedance of the same receiver
.include ../design/soatia_afe.spice
.param vdd=1.8 iavg=5u iref=20u

vdd VDD 0 {vdd}
vth vth 0 {vdd/2}
iref VDD iref {iref}
xafe VDD 0 in iref outp outn test d0 d1 d2 d3 0 vth cmpp cmpn soatia_afe
ipd VDD in dc {iavg} ac 1
cpd in VDD 250f
cload_p outp 0 150f
cload_n outn 0 150f

* tester pins: TEST at 50 ns, 2 us for the DAC and the test sink, then codes 0, 5, 10, 15
vtest test 0 pwl(0 0 50n 0 50.1n {vdd})
vd0 d0 0 pwl(0 0 2.3u 0 2.3001u {vdd} 2.5u {vdd} 2.5001u 0 2.7u 0 2.7001u {vdd})
vd1 d1 0 pwl(0 0 2.5u 0 2.5001u {vdd})
vd2 d2 0 pwl(0 0 2.3u 0 2.3001u {vdd} 2.5u {vdd} 2.5001u 0 2.7u 0 2.7001u {vdd})
vd3 d3 0 pwl(0 0 2.5u 0 2.5001u {vdd})

.control
* data mode first, TEST low at the operating point
ac lin 1 10e6 10e6
let zt_ac_ohm = mag(v(outp) - v(outn))
print zt_ac_ohm

* Dark for the test run, as on the tester. The transient starts from its own
* operating point, and the run keeps this receiver's mismatch draw.
alter ipd dc = 0
save v(outp) v(outn) v(xafe.xfront.xpostamp.tail)

* Steps of up to 20 ns keep the run short. The trapezoidal rule rings by about 2 mV
* from point to point at that step, so the transient integrates with Gear.
option method=gear
tran 1n 2.9u 0 20n

* levels over the last 100 ns of each code
let diff = v(outp) - v(outn)
meas tran y0 avg diff from=2.2u to=2.3u
meas tran y5 avg diff from=2.4u to=2.5u
meas tran y10 avg diff from=2.6u to=2.7u
meas tran y15 avg diff from=2.8u to=2.9u
meas tran p0 avg v(outp) from=2.2u to=2.3u
meas tran p5 avg v(outp) from=2.4u to=2.5u
meas tran p10 avg v(outp) from=2.6u to=2.7u
meas tran p15 avg v(outp) from=2.8u to=2.9u

* post-amplifier tail at the end codes
meas tran tail_code0_v avg v(xafe.xfront.xpostamp.tail) from=2.2u to=2.3u
meas tran tail_code15_v avg v(xafe.xfront.xpostamp.tail) from=2.8u to=2.9u

* Least-squares slope against the DAC current, whose LSB is IREF/2. The codes step by
* 5 LSB, so they sit at -7.5, -2.5, 2.5 and 7.5 LSB about their mean.
let lsb = @iref[dc] / 2
let zt_test_ohm = (-7.5 * y0 - 2.5 * y5 + 2.5 * y10 + 7.5 * y15) / (125 * lsb)
let mid = (y0 + y5 + y10 + y15) / 4
let r0 = abs(y0 - mid + 7.5 * lsb * zt_test_ohm)
let r5 = abs(y5 - mid + 2.5 * lsb * zt_test_ohm)
let r10 = abs(y10 - mid - 2.5 * lsb * zt_test_ohm)
let r15 = abs(y15 - mid - 7.5 * lsb * zt_test_ohm)
* ngspice has no two-argument max, so pairs are merged as (a + b + |a - b|) / 2
let r_low = (r0 + r5 + abs(r0 - r5)) / 2
let r_high = (r10 + r15 + abs(r10 - r15)) / 2
let fit_residual_mv = 1e3 * (r_low + r_high + abs(r_low - r_high)) / 2
let zt_outp_twice_ohm = 2 * (-7.5 * p0 - 2.5 * p5 + 2.5 * p10 + 7.5 * p15) / (125 * lsb)
let zt_error_pct = 100 * abs(zt_test_ohm / ac1.zt_ac_ohm - 1)
print zt_test_ohm fit_residual_mv zt_outp_twice_ohm zt_error_pct
.endc
.end
