Soatia datasheet
================

Soatia is a transimpedance front end for 622 Mb/s NRZ optical data from a 250 fF
photodiode, on SKY130 at 1.62 to 1.98 V and -40 to 85 C. It gives about 70 dBOhm
differential over more than 600 MHz and keeps its outputs crossing at zero
differential from 10 uA to 1 mA peak-to-peak of light. A test mode measures the
transimpedance without light.

Every figure below is from the schematic netlists with estimated wire loads; no block
is drawn yet. The run that made them is named under Results.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IN
     - in
     - photodiode anode; photocurrent flows into IN
   * - IREF
     - in
     - 20 uA from the bench into an NMOS diode
   * - OUTP, OUTN
     - out
     - differential output, OUTP - OUTN rises with light, 150 fF load each
   * - TEST
     - in
     - 1 holds the offset loop and turns on the DAC, the comparators and their biases
   * - D0 to D3
     - in
     - DAC code, binary, D0 = 10 uA
   * - STROBE
     - in
     - comparator clock, decisions on the rising edge, only while TEST is 1
   * - VTH
     - in
     - tester threshold for both comparators
   * - CMPP, CMPN
     - out
     - 1 when OUTP > VTH and when OUTN > VTH

The sequencer ``soatia_seq`` runs from the 50 MHz tester clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK, RST_N
     - in
     - tester clock, asynchronous active-low reset
   * - START
     - in
     - a rising edge while TEST is 1 starts a sequence
   * - TEST
     - in
     - the same tester pin as the front end's TEST
   * - CMPP, CMPN
     - in
     - comparator decisions
   * - CODE[3:0], STROBE
     - out
     - to D0..D3 and STROBE of the front end
   * - DONE, PASS
     - out
     - sequence finished, and both outputs crossed VTH cleanly
   * - RESULT[7:0]
     - out
     - RESULT[2k] is CMPP and RESULT[2k+1] is CMPN at step k

Normal operation
----------------

The TIA's output and its replica's rest at V_GS(M1) + I0 R_f, about 1.10 V at the
typical corner, where I0 = 120 uA flows through each 3 kohm feedback resistor into a
sink. A PMOS source beside each load resistor carries about 1 mA of M1's current. The
post-amplifier compares the main output with the replica, low-pass filtered at 4 MHz,
and its outputs rest 0.33 to 0.41 V below the supply. The offset loop filters OUTP and
OUTN at about 3.5 MHz, integrates their difference on 59 pF and drives the main sink,
so the mean photocurrent is removed at IN and OUTP - OUTN rests at zero. Its low cutoff
stays between 51 and 171 kHz over the corners at 5 uA and 500 uA of mean light. From
power-up with 500 uA of light the outputs settle within 7.5 us at every corner, and a
dark part nulls well inside the 20 us that the tester waits (CI run of commit
d715c16).

Production test
---------------

With the photodiode dark and TEST low, the offset loop nulls the outputs. Raising TEST
switches the loop amplifier off, so the integrator holds that null, and switches a
75 uA sink into IN. The DAC codes 0, 5, 10 and 15 then put -75, -25, +25 and +75 uA
into IN about the nulled point. The tester proceeds as follows.

1. Power the part, apply the 20 uA reference, keep the photodiode dark and hold TEST
   low for at least 20 us, so the loop has nulled. The test-entry testbench raises TEST
   at 20 us after a dark power-up and passes the sequence at every corner. Over a
   300 us sweep the held null drifts by at most 0.73 % of the code span (hold
   testbench, ff_hot, in the CI run of commit d715c16).
2. Raise TEST and wait 2 us. The DAC reaches 99 % of its full scale about 200 ns after
   TEST, and the rest is margin for the test offset and the held loop.
3. For each threshold step, set VTH, pulse START, wait for DONE (25 clock cycles at
   50 MHz) and read RESULT[7:0]. Step VTH over the output range in steps of 2 mV or
   finer. TEST stays high for the whole sweep.
4. For each of the eight decisions, take the VTH at which it flips as the DC level of
   that output at that code.
5. The test-mode transimpedance is the least-squares slope of OUTP - OUTN against the
   DAC current (-75, -25, +25, +75 uA). It must lie within 10 % of the AC value.

A single go/no-go run sets VTH to the output common mode measured at rest on the same
part (TEST low, dark), then follows steps 2 and 3 once and reads PASS. PASS is 1 when
OUTP reads 0, 0, 1, 1 and OUTN reads 1, 1, 0, 0 over the four codes. If TEST falls
during a run, the sequencer stops with PASS = 0, and the loop resumes from its held
state.

Results
-------

Figures from the CI run of commit d715c16 (``.ci/run`` on a clean clone, 2026-12-22).
Every testbench that contains the TIA core simulates its extracted layout, and the other
blocks are still schematics with estimated wire loads, so signoff calls those rows "on
the schematic". The model rows come from the Python model. The tt column gives the
typical corner, and Worst is taken over the five corners unless the row names its
own. Rows listed in signoff/pending are unmet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst
     - Where
     - Status
   * - Transimpedance, differential, at 10 MHz
     - at least 66 dBOhm
     - 71.65
     - 69.795
     - ff_hot
     - met on the extracted core, other blocks schematic
   * - -3 dB bandwidth of the transimpedance
     - at least 450 MHz
     - 1015
     - 820.81
     - ss_hot
     - met on the extracted core, other blocks schematic
   * - Peaking of the transimpedance above its 10 MHz value
     - at most 1.5 dB
     - 1.176
     - 1.3131
     - ff_cold
     - met on the extracted core, other blocks schematic
   * - Phase margin of the TIA feedback loop
     - at least 50 deg
     - 72.22
     - 68.832
     - ss_cold
     - met on the extracted core, other blocks schematic
   * - Input-referred noise current, 1 to 500 MHz, rms
     - at most 400 nA
     - 174.7
     - 195.43
     - ff_hot
     - met on the extracted core, other blocks schematic
   * - THD at 150 uA peak-to-peak, 50 MHz
     - at most -30 dBc
     - -46.94
     - -36.685
     - ss_hot
     - met on the schematic
   * - Output common-mode shift, 10 uA against 1 mA PRBS
     - at most 50 mV
     - 0.8688
     - 8.4218
     - ss_hot
     - met on the schematic
   * - Vertical eye opening at 1 mA peak-to-peak, share of the differential swing
     - at least 50 %
     - 91.8
     - 73.804
     - ff_hot
     - met on the schematic
   * - Vertical eye opening at 10 uA peak-to-peak (the eye must be open)
     - at least 1 %
     - 98.8
     - 97.092
     - ss_hot
     - met on the schematic
   * - Low cutoff set by the offset loop, at 5 uA and 500 uA mean photocurrent
     - at most 1000 kHz
     - 126.6
     - 170.55
     - ff_cold iavg=0.0005
     - met on the schematic
   * - Phase margin of the offset loop, at 5 uA and 500 uA mean photocurrent
     - at least 60 deg
     - 76.28
     - 73.597
     - ff_cold iavg=0.0005
     - met on the schematic
   * - Power-up to a settled output, 500 uA mean photocurrent
     - at most 10 us
     - 6.46
     - 7.4436
     - ss_hot
     - met on the schematic
   * - Test-mode transimpedance against the AC value, untrimmed
     - at most 10 %
     - 2.849
     - 3.5021
     - ff_hot
     - met on the schematic
   * - Test-mode transimpedance against the AC value, fixed-seed mismatch
     - at most 10 %
     - -
     - 6.637
     - tt sample 1
     - met on the schematic
   * - Supply current, test circuits off
     - at most 14 mA
     - 7.634
     - 7.6341
     - tt
     - met on the schematic
   * - Whole circuit: open eye at 10 uA PRBS, then the test sequence passes
     - at least 1
     - 1
     - 1
     - tt
     - met on the schematic
   * - Whole circuit at every corner
     - at least 1
     - 1
     - 1
     - tt
     - met on the schematic
   * - Model bandwidth against the extracted core
     - at most 10 %
     - 1.209
     - 1.2092
     - tt
     - met from the model, extracted core in the chain
   * - Sensitivity at 1e-9 BER, 2^15-1 PRBS, from the model
     - at most 5 uApp
     - 2.264
     - 2.5119
     - ff_hot
     - met from the model, extracted core in the chain (stretch)
   * - Overload (1 mA) over sensitivity, from the model
     - at least 46 dB
     - 52.9
     - 52
     - ff_hot
     - met from the model, extracted core in the chain (stretch)
   * - Self-checking cocotb bench around the model, failed tests
     - at most 0
     - 0
     - 0
     - tt
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - 0
     - tt
     - met
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 11.87
     - 11.869
     - tt
     - met
   * - Worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.101
     - 0.101
     - tt
     - met
   * - Violations after detailed routing
     - at most 0
     - 0
     - 0
     - tt
     - met
   * - Offset-loop residual at zero differential, input-referred, 5 uA mean, fixed-seed mismatch
     - at most 1 uA
     - -
     - 0.71489
     - tt iavg=5e-06 sample 10
     - met on the schematic
   * - Peaking of the transimpedance, slow transistors at -40 C and 1.98 V
     - at most 1.5 dB
     - -
     - 1.3435
     - ss_cold vdd=1.98
     - met on the extracted core, other blocks schematic
   * - OUT against ROUT after a 50 mV supply step in 1 ns, from 1 ns after the edge
     - at most 5 mV
     - 1.517
     - 5.4483
     - ss_cold
     - missed on the schematic
   * - Wrong reads of both comparators at 5 mV from the post-amplifier's load resistor, out of 32
     - at most 0 reads
     - 0
     - 0
     - tt level=0
     - met on the schematic
   * - Worst delay from the strobe to the comparator output at 5 mV
     - at most 5 ns
     - 1.28
     - 2.44
     - ss_hot level=0
     - met on the schematic
   * - Supply current of both comparators 100 ns after the last strobe
     - at most 500 nA
     - 9.566
     - 240.35
     - ff_hot level=0
     - met on the schematic
   * - Capacitance at a comparator's INP while idle, at 100 MHz
     - at most 20 fF
     - 15.57
     - 16.149
     - ss_cold level=1
     - met on the schematic
   * - Input-referred offset of a comparator, fixed-seed mismatch
     - at most 15 mV
     - -
     - 9.375
     - ff_cold level=1 sample 1
     - met on the schematic
   * - DAC LSB from codes 0 and 15 against 10 uA, bias from the bias block, IOUT at 0.6 V
     - at least -2, at most 2 %
     - 0.1524
     - 1.0128
     - ff_hot
     - met on the schematic
   * - DAC nonlinearity against the line through codes 0 and 15
     - at most 2 % FS
     - 3.812e-12
     - 4.9238e-11
     - ss_cold
     - met on the schematic
   * - DAC nonlinearity against the line through codes 0 and 15, fixed-seed mismatch
     - at most 2 % FS
     - -
     - 0.40389
     - tt sample 9
     - met on the schematic
   * - Spread of the DAC full scale with IOUT from 0.3 to 0.9 V
     - at most 0.5 %
     - 0.03866
     - 0.096456
     - ss_hot
     - met on the schematic
   * - Leakage into IOUT with TEST low, IOUT from 0.2 to 0.9 V, codes at 15
     - at most 10 nA
     - 0.0208
     - 0.025439
     - ff_hot
     - met on the schematic
   * - Capacitance at IOUT with TEST low, at 100 MHz, IOUT at 0.2, 0.6 and 0.9 V
     - at most 30 fF
     - 13.07
     - 14.786
     - ss_hot
     - met on the schematic
   * - DAC full scale 2 us after TEST rises, against a copy held on
     - at most 0.5 %
     - 0
     - 0
     - tt
     - met on the schematic
   * - DAC current into IOUT before TEST rises, codes at 15
     - at most 10 nA
     - 0.008404
     - 0.013039
     - ff_hot
     - met on the schematic
   * - Worst error of a multi-finger device against as many single-finger copies
     - at most 1 %
     - 0.001228
     - 0.0012281
     - tt
     - met
   * - Dark power-up, TEST at 20 us, the production sequence passes
     - at least 1
     - 1
     - 1
     - tt
     - met on the schematic
   * - Drift of OUTP - OUTN over 300 us with TEST held, share of the code span
     - at most 1 %
     - 0.04224
     - 0.73154
     - ff_hot
     - met on the schematic
