* Soatia tester repeatability: repeated reads near two levels, each after its own re-null
.include ../design/soatia_afe.spice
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

* Breakpoints every 50 ps over the first 4 ns of each strobe bound the time step while
* the latch regenerates. With the 1 us maximum step alone the steps there grow to about
* 200 ps, and near balance the decision then follows the step history rather than the
* input, by up to 10 mV at ss_cold. step_limit=0 moves them past the end of the run.
vstep_limit breakpoints 0 PWL(0 0 2.08000u 0 2.08005u 1 2.08010u 0 2.08015u 1
+ 2.08020u 0 2.08025u 1 2.08030u 0 2.08035u 1 2.08040u 0 2.08045u 1 2.08050u 0
+ 2.08055u 1 2.08060u 0 2.08065u 1 2.08070u 0 2.08075u 1 2.08080u 0 2.08085u 1
+ 2.08090u 0 2.08095u 1 2.08100u 0 2.08105u 1 2.08110u 0 2.08115u 1 2.08120u 0
+ 2.08125u 1 2.08130u 0 2.08135u 1 2.08140u 0 2.08145u 1 2.08150u 0 2.08155u 1
+ 2.08160u 0 2.08165u 1 2.08170u 0 2.08175u 1 2.08180u 0 2.08185u 1 2.08190u 0
+ 2.08195u 1 2.08200u 0 2.08205u 1 2.08210u 0 2.08215u 1 2.08220u 0 2.08225u 1
+ 2.08230u 0 2.08235u 1 2.08240u 0 2.08245u 1 2.08250u 0 2.08255u 1 2.08260u 0
+ 2.08265u 1 2.08270u 0 2.08275u 1 2.08280u 0 2.08285u 1 2.08290u 0 2.08295u 1
+ 2.08300u 0 2.08305u 1 2.08310u 0 2.08315u 1 2.08320u 0 2.08325u 1 2.08330u 0
+ 2.08335u 1 2.08340u 0 2.08345u 1 2.08350u 0 2.08355u 1 2.08360u 0 2.08365u 1
+ 2.08370u 0 2.08375u 1 2.08380u 0 2.08385u 1 2.08390u 0 2.08395u 1 2.08400u 0
+ 2.20000u 0 2.20005u 1 2.20010u 0 2.20015u 1 2.20020u 0 2.20025u 1 2.20030u 0
+ 2.20035u 1 2.20040u 0 2.20045u 1 2.20050u 0 2.20055u 1 2.20060u 0 2.20065u 1
+ 2.20070u 0 2.20075u 1 2.20080u 0 2.20085u 1 2.20090u 0 2.20095u 1 2.20100u 0
+ 2.20105u 1 2.20110u 0 2.20115u 1 2.20120u 0 2.20125u 1 2.20130u 0 2.20135u 1
+ 2.20140u 0 2.20145u 1 2.20150u 0 2.20155u 1 2.20160u 0 2.20165u 1 2.20170u 0
+ 2.20175u 1 2.20180u 0 2.20185u 1 2.20190u 0 2.20195u 1 2.20200u 0 2.20205u 1
+ 2.20210u 0 2.20215u 1 2.20220u 0 2.20225u 1 2.20230u 0 2.20235u 1 2.20240u 0
+ 2.20245u 1 2.20250u 0 2.20255u 1 2.20260u 0 2.20265u 1 2.20270u 0 2.20275u 1
+ 2.20280u 0 2.20285u 1 2.20290u 0 2.20295u 1 2.20300u 0 2.20305u 1 2.20310u 0
+ 2.20315u 1 2.20320u 0 2.20325u 1 2.20330u 0 2.20335u 1 2.20340u 0 2.20345u 1
+ 2.20350u 0 2.20355u 1 2.20360u 0 2.20365u 1 2.20370u 0 2.20375u 1 2.20380u 0
+ 2.20385u 1 2.20390u 0 2.20395u 1 2.20400u 0 2.32000u 0 2.32005u 1 2.32010u 0
+ 2.32015u 1 2.32020u 0 2.32025u 1 2.32030u 0 2.32035u 1 2.32040u 0 2.32045u 1
+ 2.32050u 0 2.32055u 1 2.32060u 0 2.32065u 1 2.32070u 0 2.32075u 1 2.32080u 0
+ 2.32085u 1 2.32090u 0 2.32095u 1 2.32100u 0 2.32105u 1 2.32110u 0 2.32115u 1
+ 2.32120u 0 2.32125u 1 2.32130u 0 2.32135u 1 2.32140u 0 2.32145u 1 2.32150u 0
+ 2.32155u 1 2.32160u 0 2.32165u 1 2.32170u 0 2.32175u 1 2.32180u 0 2.32185u 1
+ 2.32190u 0 2.32195u 1 2.32200u 0 2.32205u 1 2.32210u 0 2.32215u 1 2.32220u 0
+ 2.32225u 1 2.32230u 0 2.32235u 1 2.32240u 0 2.32245u 1 2.32250u 0 2.32255u 1
+ 2.32260u 0 2.32265u 1 2.32270u 0 2.32275u 1 2.32280u 0 2.32285u 1 2.32290u 0
+ 2.32295u 1 2.32300u 0 2.32305u 1 2.32310u 0 2.32315u 1 2.32320u 0 2.32325u 1
+ 2.32330u 0 2.32335u 1 2.32340u 0 2.32345u 1 2.32350u 0 2.32355u 1 2.32360u 0
+ 2.32365u 1 2.32370u 0 2.32375u 1 2.32380u 0 2.32385u 1 2.32390u 0 2.32395u 1
+ 2.32400u 0 2.44000u 0 2.44005u 1 2.44010u 0 2.44015u 1 2.44020u 0 2.44025u 1
+ 2.44030u 0 2.44035u 1 2.44040u 0 2.44045u 1 2.44050u 0 2.44055u 1 2.44060u 0
+ 2.44065u 1 2.44070u 0 2.44075u 1 2.44080u 0 2.44085u 1 2.44090u 0 2.44095u 1
+ 2.44100u 0 2.44105u 1 2.44110u 0 2.44115u 1 2.44120u 0 2.44125u 1 2.44130u 0
+ 2.44135u 1 2.44140u 0 2.44145u 1 2.44150u 0 2.44155u 1 2.44160u 0 2.44165u 1
+ 2.44170u 0 2.44175u 1 2.44180u 0 2.44185u 1 2.44190u 0 2.44195u 1 2.44200u 0
+ 2.44205u 1 2.44210u 0 2.44215u 1 2.44220u 0 2.44225u 1 2.44230u 0 2.44235u 1
+ 2.44240u 0 2.44245u 1 2.44250u 0 2.44255u 1 2.44260u 0 2.44265u 1 2.44270u 0
+ 2.44275u 1 2.44280u 0 2.44285u 1 2.44290u 0 2.44295u 1 2.44300u 0 2.44305u 1
+ 2.44310u 0 2.44315u 1 2.44320u 0 2.44325u 1 2.44330u 0 2.44335u 1 2.44340u 0
+ 2.44345u 1 2.44350u 0 2.44355u 1 2.44360u 0 2.44365u 1 2.44370u 0 2.44375u 1
+ 2.44380u 0 2.44385u 1 2.44390u 0 2.44395u 1 2.44400u 0 {slot} 0) r=0 td={renull + 1 - step_limit}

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
