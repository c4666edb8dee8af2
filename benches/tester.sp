* Soatia tester: the production test procedure through the comparators, a fresh null before every read
.include ../design/soatia_afe.spice
.include strobe_breakpoints.spice
.param vdd=1.8 iavg=5u iref=20u renull=20u powerup=0 dark_wait=250u
.param slot={renull + 2.5u} lead={powerup * (dark_wait - renull)}
.options klu

vdd VDD 0 dc {vdd} pwl(0 {vdd * (1 - powerup)} 1u {vdd})
iref VDD iref {iref}
xafe VDD 0 in iref outp outn test step0 step1 step0 step1 strobe vth cmpp cmpn soatia_afe
ipd VDD in dc {iavg} ac 1
cpd in VDD 250f
cload_p outp 0 150f
cload_n outn 0 150f

* tester threshold: a DC source through 1 kohm, with 100 pF on the load board
vvth vth_set 0 {vdd - 0.38}
rvth vth_set vth 1k
cvth vth 0 100p

* One read a slot. TEST is low for the re-null time while VTH settles and the loop
* nulls, then high for 2 us before the sequence. The sources step the codes and strobe
* the comparators at the sequencer's times from its START edge 2 us after TEST: four
* cycles of 20 ns at each code, STROBE for one cycle, the decisions sampled a cycle
* later. D0 and D2 carry the low bit of the step and D1 and D3 the high bit, as the
* codes 0, 5, 10 and 15 do. With powerup=1 the supply ramps from zero in 1 us and the
* first read's TEST waits for dark_wait.
vtest test 0 PULSE(0 {vdd} {lead + renull} 100p 100p 2.4998u {slot})
vstep0 step0 0 PWL(0 0 {renull + 2.12u} 0 {renull + 2.1201u} {vdd} {renull + 2.24u} {vdd}
+ {renull + 2.2401u} 0 {renull + 2.36u} 0 {renull + 2.3601u} {vdd} {renull + 2.48u} {vdd}
+ {renull + 2.4801u} 0 {slot} 0) r=0 td={lead}
vstep1 step1 0 PWL(0 0 {renull + 2.24u} 0 {renull + 2.2401u} {vdd} {renull + 2.48u} {vdd}
+ {renull + 2.4801u} 0 {slot} 0) r=0 td={lead}
vstrobe strobe 0 PWL(0 0 {renull + 2.08u} 0 {renull + 2.0801u} {vdd}
+ {renull + 2.10u} {vdd} {renull + 2.1001u} 0 {renull + 2.20u} 0
+ {renull + 2.2001u} {vdd} {renull + 2.22u} {vdd} {renull + 2.2201u} 0
+ {renull + 2.32u} 0 {renull + 2.3201u} {vdd} {renull + 2.34u} {vdd}
+ {renull + 2.3401u} 0 {renull + 2.44u} 0 {renull + 2.4401u} {vdd}
+ {renull + 2.46u} {vdd} {renull + 2.4601u} 0 {slot} 0) r=0 td={lead}

* time step bounded at each strobe
xstep_limit breakpoints strobe_breakpoints delay={lead + renull} slot={slot}

* parameters for the control section
vrenull renull_time 0 {renull}
vlead lead_time 0 {lead}
vpowerup powerup_mode 0 {powerup}

.control
* data mode first, TEST low at the operating point
ac lin 1 10e6 10e6
let zt_ac_ohm = mag(v(outp) - v(outn))
print zt_ac_ohm

* The tester is dark. The transient starts from the nulled operating point, and the
* run keeps this receiver's mismatch draw from the AC analysis.
alter ipd dc = 0
save v(cmpp) v(cmpn) v(outp) v(outn)
option method=gear

* The transient has room for 41 reads and stops after each one. A search that ends
* sooner leaves it paused after the go/no-go read. A dark power-up starts from zero
* rather than from the operating point.
let slot_length = @vrenull[dc] + 2.5e-6
let first_stop = @vlead[dc] + slot_length + 10e-9
let run_length = @vlead[dc] + 41 * slot_length + 10e-9
stop when time > $&first_stop
if @vpowerup[dc] gt 0.5
  tran 1n $&run_length 0 1u uic
else
  tran 1n $&run_length 0 1u
end

* Search setup. Vectors made before the transient stay in the AC plot, so these
* follow its first stop.
let supply = @vdd[dc]
let lsb = @iref[dc] / 2
let lead = @vlead[dc]
let renull = @vrenull[dc]
let slot = renull + 2.5e-6
let first_sample = renull + 2.12e-6
let code_time = 0.12e-6
let max_reads = 40
let resolution = 5e-3
* The window runs from VDD - 0.70 V to VDD - 0.06 V. With IREF at 22 uA the code 0
* level reaches VDD - 0.64 V at ss_hot, and 0.64 V halves seven times to 5 mV.
let window_bottom = supply - 0.70
let window_top = supply - 0.06
let lower = vector(8) * 0 + window_bottom
let upper = vector(8) * 0 + window_top
let decision = vector(8)
let actual = vector(8)
let vth_now = (window_bottom + window_top) / 2
let null_time = lead + renull - 10e-9
let null_index = floor(length(time) - mean(time ge null_time) * length(time) + 0.5)
let first_null_mv = 1e3 * (v(outp)[null_index] - v(outn)[null_index])
let reads = 0
let inconsistent_reads = 0
let last_read = 0

* Search. Each read narrows every bracket that holds its VTH, and the next read goes
* to the middle of the widest bracket, until all are within the resolution. Step k
* is read 1 ns before the sequencer would sample it.
repeat 41
  let start = lead + reads * slot
  let j = 0
  repeat 8
    let sample_time = start + first_sample + floor(j / 2) * code_time - 1e-9
    let index = floor(length(time) - mean(time ge sample_time) * length(time) + 0.5)
    if j eq 2 * floor(j / 2)
      let decision[j] = v(cmpp)[index] gt supply / 2
      let actual[j] = v(outp)[index]
    else
      let decision[j] = v(cmpn)[index] gt supply / 2
      let actual[j] = v(outn)[index]
    end
    if decision[j]
      if vth_now ge upper[j]
        let inconsistent_reads = inconsistent_reads + 1
      end
      if (vth_now gt lower[j]) * (vth_now lt upper[j])
        let lower[j] = vth_now
      end
    else
      if vth_now le lower[j]
        let inconsistent_reads = inconsistent_reads + 1
      end
      if (vth_now gt lower[j]) * (vth_now lt upper[j])
        let upper[j] = vth_now
      end
    end
    let j = j + 1
  end
  let reads = reads + 1
  echo "read $&reads at VTH $&vth_now V: $&decision"
  if last_read
    break
  end

  let widest = 0
  let j = 0
  repeat 8
    if upper[j] - lower[j] gt widest
      let widest = upper[j] - lower[j]
      let vth_now = (upper[j] + lower[j]) / 2
    end
    let j = j + 1
  end

  * go/no-go read in the middle of the window between the levels of codes 5 and 10
  if (widest lt resolution * 1.001) + (reads ge max_reads)
    let level = (lower + upper) / 2
    let window_low = (level[2] + level[5] + abs(level[2] - level[5])) / 2
    let window_high = (level[4] + level[3] - abs(level[4] - level[3])) / 2
    let vth_now = (window_low + window_high) / 2
    let last_read = 1
  end

  alter vvth dc = vth_now
  delete all
  let stop_time = lead + (reads + 1) * slot + 10e-9
  stop when time > $&stop_time
  resume
end
* A level at an edge of the window was never bracketed
let edge_brackets = 0
let j = 0
repeat 8
  let edge_brackets = edge_brackets + (lower[j] le window_bottom + 1e-6) + (upper[j] ge window_top - 1e-6)
  let j = j + 1
end

* Levels, differential steps and the least-squares slope against the DAC current,
* which sits at -7.5, -2.5, 2.5 and 7.5 LSB about its mean with LSB = IREF/2
let p0_v = level[0]
let n0_v = level[1]
let p5_v = level[2]
let n5_v = level[3]
let p10_v = level[4]
let n10_v = level[5]
let p15_v = level[6]
let n15_v = level[7]
let y0 = p0_v - n0_v
let y5 = p5_v - n5_v
let y10 = p10_v - n10_v
let y15 = p15_v - n15_v
let zt_found_ohm = (-7.5 * y0 - 2.5 * y5 + 2.5 * y10 + 7.5 * y15) / (125 * lsb)
let zt_error_pct = 100 * abs(zt_found_ohm / ac1.zt_ac_ohm - 1)

* What each comparator read against the output it saw in the last read: the mean is
* its offset, and the spread over the codes is what reaches the slope.
let read_error = level - actual
let error_p = vector(4)
let error_n = vector(4)
let k = 0
repeat 4
  let error_p[k] = read_error[2 * k]
  let error_n[k] = read_error[2 * k + 1]
  let k = k + 1
end
let read_offset_p_mv = 1e3 * mean(error_p)
let read_offset_n_mv = 1e3 * mean(error_n)
let spread_p = vecmax(error_p) - vecmin(error_p)
let spread_n = vecmax(error_n) - vecmin(error_n)
let read_spread_mv = 1e3 * (spread_p + spread_n + abs(spread_p - spread_n)) / 2

* PASS reads OUTP 0, 0, 1, 1 and OUTN 1, 1, 0, 0
let expected = vector(8) * 0
let expected[1] = 1
let expected[3] = 1
let expected[4] = 1
let expected[6] = 1
let gonogo_pass = (window_high gt window_low) * (mean(abs(decision - expected)) eq 0)
let procedure_pass = gonogo_pass * (inconsistent_reads eq 0) * (edge_brackets eq 0)
let gonogo_vth_v = vth_now
let bracket_mv = 1e3 * widest

print p0_v p5_v p10_v p15_v n0_v n5_v n10_v n15_v
print zt_found_ohm zt_error_pct first_null_mv
print read_offset_p_mv read_offset_n_mv read_spread_mv
print reads bracket_mv inconsistent_reads edge_brackets gonogo_vth_v gonogo_pass procedure_pass
.endc
.end
