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

The TIA's output and its replica's rest at V_GS(M1) + I0 R_f, about 1.07 V at the
typical corner, where I0 = 180 uA flows through each feedback resistor into a sink. The
post-amplifier compares the main output with the replica, low-pass filtered at 4 MHz.
The offset loop filters OUTP and OUTN at 3 MHz, integrates their difference on 59 pF
and drives the main sink, so the mean photocurrent is removed at IN and OUTP - OUTN
rests at zero. The loop's low cutoff follows the sink's gm and stays between about 75
and 135 kHz at 5 uA and 500 uA of mean light. From power-up the loop needs about 90 to
120 us to null (see Results).

Production test
---------------

With the photodiode dark and TEST low, the offset loop nulls the outputs. Raising TEST
switches the loop amplifier off, so the integrator holds that null, and switches a
75 uA sink into IN. The DAC codes 0, 5, 10 and 15 then put -75, -25, +25 and +75 uA
into IN about the nulled point. The tester proceeds as follows.

1. Power the part, apply the 20 uA reference, keep the photodiode dark and hold TEST
   low for at least 20 us, so the loop has nulled. The test-entry testbench raises TEST
   at 20 us after a dark power-up and passes the sequence at every corner. Over a
   300 us sweep the held null drifts by at most 0.4 % of the code span (hold testbench,
   ff_hot).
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

Figures from the CI run of commit d681200 (.ci/run on a clean clone, 2026-12-21), every analog figure from the schematic netlists with estimated wire loads; no block is drawn yet, so none comes from an extracted layout. The model rows come from the Python model. Worst is over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless the row names its own; rows listed in signoff/pending are unmet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Transimpedance, differential, at 10 MHz
     - at least 66 dBOhm
     - 68.542
     - ff_hot
     - met on the schematic
   * - -3 dB bandwidth of the transimpedance
     - at least 450 MHz
     - 573.38
     - ss_hot
     - met on the schematic
   * - Peaking of the transimpedance above its 10 MHz value
     - at most 1.5 dB
     - 1.1763
     - ff_cold
     - met on the schematic
   * - Phase margin of the TIA feedback loop
     - at least 50 deg
     - 76.515
     - ff_cold
     - met on the schematic
   * - Input-referred noise current, 1 to 500 MHz, rms
     - at most 400 nA
     - 270.95
     - ff_hot
     - met on the schematic
   * - THD at 150 uA peak-to-peak, 50 MHz
     - at most -30 dBc
     - -28.315
     - ss_hot
     - missed on the schematic
   * - Output common-mode shift, 10 uA against 1 mA PRBS
     - at most 50 mV
     - 64.168
     - ss_hot
     - missed on the schematic
   * - Vertical eye opening at 1 mA peak-to-peak, share of the differential swing
     - at least 50 %
     - 76.804
     - ff_hot
     - met on the schematic
   * - Vertical eye opening at 10 uA peak-to-peak (the eye must be open)
     - at least 1 %
     - 98.556
     - ff_hot
     - met on the schematic
   * - Low cutoff set by the offset loop, at 5 uA and 500 uA mean photocurrent
     - at most 1000 kHz
     - 184.34
     - ff_cold iavg=0.0005
     - met on the schematic
   * - Phase margin of the offset loop, at 5 uA and 500 uA mean photocurrent
     - at least 60 deg
     - 78.182
     - ff_cold iavg=0.0005
     - met on the schematic
   * - Power-up to a settled output, 500 uA mean photocurrent
     - at most 10 us
     - 121.23
     - ss_cold
     - missed on the schematic
   * - Test-mode transimpedance against the AC value, untrimmed
     - at most 10 %
     - 5.6838
     - ff_hot
     - met on the schematic
   * - Test-mode transimpedance against the AC value, fixed-seed mismatch
     - at most 10 %
     - 8.2808
     - tt sample 4
     - met on the schematic
   * - Supply current, test circuits off
     - at most 14 mA
     - 5.3474
     - tt
     - met on the schematic
   * - Whole circuit: open eye at 10 uA PRBS, then the test sequence passes
     - at least 1
     - 1
     - tt
     - met on the schematic
   * - Whole circuit at every corner
     - at least 1
     - 1
     - tt
     - met on the schematic
   * - Model bandwidth against the extracted core
     - at most 10 %
     - 10.016
     - ss_cold
     - missed on the schematic
   * - Sensitivity at 1e-9 BER, 2^15-1 PRBS, from the model
     - at most 5 uApp
     - 3.4658
     - ff_hot
     - met on the schematic (stretch)
   * - Overload (1 mA) over sensitivity, from the model
     - at least 46 dB
     - 49.204
     - ff_hot
     - met on the schematic (stretch)
   * - Self-checking cocotb bench around the model, failed tests
     - at most 0
     - 0
     - tt
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - tt
     - met
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 11.869
     - tt
     - met
   * - Worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.101
     - tt
     - met
   * - Violations after detailed routing
     - at most 0
     - 0
     - tt
     - met
   * - Offset-loop residual at zero differential, input-referred, 5 uA mean, fixed-seed mismatch
     - at most 1 uA
     - 1.0789
     - tt iavg=5e-06 sample 12
     - missed on the schematic
   * - Peaking of the transimpedance, slow transistors at -40 C and 1.98 V
     - at most 1.5 dB
     - 1.2029
     - ss_cold vdd=1.98
     - met on the schematic
