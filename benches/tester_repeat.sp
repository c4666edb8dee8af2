* Soatia tester repeatability: repeated reads near two levels, each after its own re-null
.include ../design/soatia_afe.spice
.include strobe_breakpoints.spice
.param vdd=1.8 iavg=0 iref=20u renull=20u step_limit=1
.param slot={renull + 2.5u}
.options klu

vdd VDD 0 {vdd}
iref VDD iref {iref}
xafe VDD 0 in iref outp outn test step0 step1 step0 step1 strobe vth cmpp cmpn soatia_afe
ipd VDD in dc {iavg}
cpd in VDD 250f
cload_p outp 0 150f
cload_n outn 0 150f

* tester threshold through 1 kohm onto the load board's 100 pF
vvth vth_set 0 {vdd - 0.32}
rvth vth_set vth 1k
cvth vth 0 100p

* One read a slot, with the tester bench's timing after each re-null: TEST high for
* 2.5 us, the codes 0, 5, 10 and 15 stepped from 2.12 us after TEST rises, and STROBE
* for 20 ns from 80 ns into each code.
vtest test 0 PULSE(0 {vdd} {renull} 100p 100p 2.4998u {slot})
vstep0 step0 0 PWL(0 0 {renull + 2.12u} 0 {renull + 2.1201u} {vdd} {renull + 2.24u} {vdd}
+ {renull + 2.2401u} 0 {renull + 2.36u} 0 {renull + 2.3601u} {vdd} {renull + 2.48u} {vdd}
+ {renull + 2.4801u} 0 {slot} 0) r=0
vstep1 step1 0 PWL(0 0 {renull + 2.24u} 0 {renull + 2.2401u} {vdd} {renull + 2.48u} {vdd}
+ {renull + 2.4801u} 0 {slot} 0) r=0
vstrobe strobe 0 PWL(0 0 {renull + 2.08u} 0 {renull + 2.0801u} {vdd}
+ {renull + 2.10u} {vdd} {renull + 2.1001u} 0 {renull + 2.20u} 0
+ {renull + 2.2001u} {vdd} {renull + 2.22u} {vdd} {renull + 2.2201u} 0
+ {renull + 2.32u} 0 {renull + 2.3201u} {vdd} {renull + 2.34u} {vdd}
+ {renull + 2.3401u} 0 {renull + 2.44u} 0 {renull + 2.4401u} {vdd}
+ {renull + 2.46u} {vdd} {renull + 2.4601u} 0 {slot} 0) r=0

* time step bounded at each strobe; step_limit=0 moves the breakpoints past the run
xstep_limit breakpoints strobe_breakpoints delay={renull + 1 - step_limit} slot={slot}

* parameters for the control section
vrenull renull_time 0 {renull}

.control
save v(cmpp) v(cmpn) v(outp) v(outn) v(vth)
option method=gear

* The first read starts from the nulled operating point and finds the levels of
* OUTP at code 10 and OUTN at code 5. Sixteen reads follow, with VTH placed in turn
* near each of the two. The offsets from it run from -7 to +7 mV in steps of 2 mV, in
* a shuffled order so that VTH also jumps between reads.
let reads = 16
let slot_length = @vrenull[dc] + 2.5e-6
let first_stop = slot_length + 10e-9
let run_length = (reads + 1) * slot_length + 10e-9
stop when time > $&first_stop
tran 1n $&run_length 0 1u

* setup, after the first stop so that these land in the transient's plot
let supply = @vdd[dc]
let renull = @vrenull[dc]
let slot = renull + 2.5e-6
let reads = 16
let null_mv = vector(reads + 1)
let p10 = vector(reads + 1)
let n5 = vector(reads + 1)
let vth_read = vector(reads + 1)
let decision_p10 = vector(reads + 1)
let decision_n5 = vector(reads + 1)
let read = 0

* Each read: the null just before TEST, OUTP at code 10 and OUTN at code 5 as their
* strobes rise, and the decisions 1 ns before the sequencer would sample them.
repeat 17
  let start = read * slot
  let t_null = start + renull - 10e-9
  let t_p10 = start + renull + 2.32e-6
  let t_n5 = start + renull + 2.2e-6
  let index_null = floor(length(time) - mean(time ge t_null) * length(time) + 0.5)
  let index_p10 = floor(length(time) - mean(time ge t_p10) * length(time) + 0.5)
  let index_n5 = floor(length(time) - mean(time ge t_n5) * length(time) + 0.5)
  let index_dp10 = floor(length(time) - mean(time ge t_p10 + 39e-9) * length(time) + 0.5)
  let index_dn5 = floor(length(time) - mean(time ge t_n5 + 39e-9) * length(time) + 0.5)
  let null_mv[read] = 1e3 * (v(outp)[index_null] - v(outn)[index_null])
  let p10[read] = v(outp)[index_p10]
  let n5[read] = v(outn)[index_n5]
  let vth_read[read] = v(vth)[index_p10]
  let decision_p10[read] = v(cmpp)[index_dp10] gt supply / 2
  let decision_n5[read] = v(cmpn)[index_dn5] gt supply / 2
  let shown_null = null_mv[read]
  let shown_vth = vth_read[read]
  let shown_p10 = p10[read]
  let shown_n5 = n5[read]
  let shown_dp10 = decision_p10[read]
  let shown_dn5 = decision_n5[read]
  echo "read $&read: null $&shown_null mV, VTH $&shown_vth, OUTP(10) $&shown_p10 reads $&shown_dp10, OUTN(5) $&shown_n5 reads $&shown_dn5"
  let read = read + 1
  if read gt reads
    break
  end
  let step = 3 * floor((read - 1) / 2)
  let offset = 1e-3 * (2 * (step - 8 * floor(step / 8)) - 7)
  let vth_now = n5[0] + offset
  if read ne 2 * floor(read / 2)
    let vth_now = p10[0] + offset
  end
  alter vvth dc = vth_now
  delete all
  let stop_time = (read + 1) * slot + 10e-9
  stop when time > $&stop_time
  resume
end

* Level scatter over the reads after the first, and the first read against their mean
let later_p10 = p10[1,16]
let later_n5 = n5[1,16]
let later_null = null_mv[1,16]
let scatter_p10_mv = 1e3 * (vecmax(later_p10) - vecmin(later_p10))
let scatter_n5_mv = 1e3 * (vecmax(later_n5) - vecmin(later_n5))
let level_scatter_mv = (scatter_p10_mv + scatter_n5_mv + abs(scatter_p10_mv - scatter_n5_mv)) / 2
let null_scatter_mv = vecmax(later_null) - vecmin(later_null)
let first_read_shift_mv = 1e3 * (p10[0] - mean(later_p10))

* Each comparator's reads against its input over VTH. A read contradicts when it
* reads 1 below an input that read 0, or 0 above one that read 1. The threshold must
* lie between the lowest offset and the highest, or the bench has not tested it.
let input_p = (later_p10 - vth_read[1,16]) * 1e3
let input_n = (later_n5 - vth_read[1,16]) * 1e3
let ones_p = decision_p10[1,16]
let ones_n = decision_n5[1,16]
let lowest_one_p_mv = vecmin(input_p * ones_p + 100 * (1 - ones_p))
let highest_zero_p_mv = vecmax(input_p * (1 - ones_p) - 100 * ones_p)
let lowest_one_n_mv = vecmin(input_n * ones_n + 100 * (1 - ones_n))
let highest_zero_n_mv = vecmax(input_n * (1 - ones_n) - 100 * ones_n)
let against_p = ones_p * (input_p lt highest_zero_p_mv) + (1 - ones_p) * (input_p gt lowest_one_p_mv)
let against_n = ones_n * (input_n lt highest_zero_n_mv) + (1 - ones_n) * (input_n gt lowest_one_n_mv)
let contradicting_reads = mean(against_p) * reads + mean(against_n) * reads
let count_p = mean(ones_p) * reads
let count_n = mean(ones_n) * reads
let threshold_straddled = (count_p gt 0) * (count_p lt reads) * (count_n gt 0) * (count_n lt reads)
print scatter_p10_mv scatter_n5_mv level_scatter_mv null_scatter_mv first_read_shift_mv
print lowest_one_p_mv highest_zero_p_mv lowest_one_n_mv highest_zero_n_mv
print count_p count_n contradicting_reads threshold_straddled
.endc
.end
