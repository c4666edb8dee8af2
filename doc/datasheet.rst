Soatia datasheet
================

Soatia is the optical-receiver front end of a SKY130 optical-link chip: a transimpedance
front end for 622 Mb/s NRZ data from a 250 fF photodiode, at 1.62 to 1.98 V and -40 to
85 C. It gives about 70 dBOhm differential over more than 800 MHz and keeps its outputs
crossing at zero differential from 10 uA to 1 mA peak-to-peak of light, with an offset
loop that removes the mean photocurrent. A test mode measures the transimpedance without
light: a 4-bit current DAC steps the input, two StrongARM comparators read the outputs
against a tester threshold, and a small sequencer returns the decisions.

The TIA core (main and replica) is drawn, and every figure of a testbench that contains it
comes from its extracted layout; the post-amplifier, offset loop, bias, DAC and comparators
are schematics with estimated wire loads. The figures below are from the CI run named
under Electrical characteristics.

Block diagram
-------------

::

               VDD (photodiode cathode)
                |
              [PD 250 fF]          test_dac (4 b, 10 uA LSB, cascoded, on in TEST)
                |                      |
      IN -------+----------------------+---------------+
                |                                      |
           +----v--------------+          offset_loop sink: I_s + integrated correction
           | tia_core   main   |--OUT--------------+     (held in TEST, plus a 75 uA test sink)
           | cascode, Rf, lift |                   v                      ^
           |   replica + 250 fF|--ROUT--[RC]--> [postamp] --OUTP/OUTN--+--+ RC, OTA, 59 pF
           +-------------------+                     150 fF each      +--> strongarm x2 vs VTH
                 RIN <--- offset_loop I_s sink
      bias: 20 uA IREF -> VCAS, VBP, tails, VI0, test sink, DAC bias    soatia_seq: code, STROBE, RESULT, PASS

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


Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     - all corners; a 50 mV step in 1 ns is the supply-rejection case
   * - Temperature
     - -40 to 85 C
     - slow corners at 1.62 V, fast at 1.98 V, both temperature ends
   * - Reference current IREF
     - 18 to 22 uA, 20 uA nominal
     - into IREF from a current source to VDD; the test DAC's LSB is IREF/2
   * - Photodiode
     - 250 fF, cathode to VDD, anode to IN
     - its shot noise is not in the noise figures
   * - Signal photocurrent
     - 10 uA to 1 mA peak-to-peak, 622.08 Mb/s NRZ
     - 100 ps edges, 2^7-1 PRBS in the eye benches
   * - Mean photocurrent
     - dark to 500 uA
     - the offset loop's rows run dark and at 5, 15, 30, 60 and 500 uA; the noise rows
       at 5 and 500 uA; the peaking rows at 5 uA (also at ss_cold with 1.98 V) and at
       60, 150, 300 and 500 uA, and at 500 uA over the supply and temperature crossings
   * - Load on OUTP and OUTN
     - 150 fF each
     - the limiting amplifier's input
   * - Tester threshold VTH
     - VDD - 0.71 V to VDD - 0.16 V
     - the range over which the comparators are shown to decide 5 mV
   * - Tester clock CLK
     - 50 MHz
     - the sequencer's clock; logic levels are VSS and VDD

Normal operation
----------------

The TIA's input rests at V_GS(M1), about 0.76 V at the typical corner. A lift of 7.5
kohm from each input to VSS draws about 100 uA through the 3 kohm feedback resistor, and
the sink's standing current I_s (10 uA) adds to it, so the output and its replica's rest
near 1.1 V. Lift and feedback resistor are made of one unit, so that level moves with
V_GS(M1) alone over the corners. A PMOS source beside each load resistor carries about 1
mA of M1's current. The post-amplifier compares the main output with the replica, low-
pass filtered at about 1.2 MHz (R_REF with 7.3 pF, an eighth of it to VDD so that a
supply step reaches both inputs alike), and its outputs rest 0.33 to 0.41 V below the
supply. Its two tail units share the middle of the degeneration resistor, so their noise
is common mode. The offset loop filters OUTP and OUTN at about 3.5 MHz, integrates their
difference on 59 pF in a Miller stage and drives the main sink, which carries the mean
photocurrent plus I_s, so OUTP - OUTN rests at zero. The sink is a fine path of 20 kohm
degeneration for I_s and low light, and twelve units that take over above a few tens of
uA, so its noise stays near that of its resistors at every light level. The units raise
the loop's crossover with the light, so once they carry a few uA each, part way through
the hand-over, the loop amplifier's pair is degenerated and its Gm halves. The crossover
at 500 uA then stays at 190 to 330 kHz, well below the filter's and mirrors' poles, and
the loop lifts the transimpedance below 10 MHz by 1.2 dB at most. A slew boost that
needs both a fast (20 ns) and a slow (1 us) average of the output far from zero moves
the integrator at 30 uA in either direction, so a run of identical bits does not start
it. From power-up with 500 uA of light, and after a rise of the mean light from 5 to 500
uA, the outputs settle within 10 us at every corner. After a step of the mean light
between 5 and 500 uA in either direction a 10 uA eye is open again within 10 us. After a
fall from 500 to 5 uA, however, the outputs can take longer than 10 us to settle within
5 mV, because the last part of the fall is left to the loop's slow linear tail at 5 uA:
over the two 10 uA patterns that end 10 us after the fall, OUTP - OUTN averages -4.2 to
-11.5 mV at the five corners (lightstep bench). Without light the loop is slowest, with
a time constant of up to about 45 us for the slowest of 20 fixed-seed parts at ss_hot,
so the production test waits 250 us after power-up. A part that enters TEST earlier, as
the test-entry bench does at 20 us, still passes the sequence, since a residual offset
moves every code alike and leaves the test-mode slope as it is.


Electrical characteristics
--------------------------

Every row of the specification and the project's own rows, from the sign-off run named
below (``.ci/run`` on a clean clone). The tt column gives the typical corner, the worse
value where a row has several; Worst is over the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) unless the row names its own, and Where names it. Simulated says what
the figure comes from: the extracted TIA core with the other blocks as schematics, the
schematics alone, the model (whose block runs contain the extracted core), or the logic
tools. A row marked missed is listed, with its reason, in signoff/pending.

.. results table: generated by doc/results.py; do not edit by hand

Figures from the CI run of commit d7437c2 (.ci/run on a clean clone, 2026-12-23, 55.7 minutes and 314 CPU-minutes on 8 cores).

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - tt
     - Worst
     - Where
     - Simulated
     - Status
   * - Transimpedance, differential, at 10 MHz
     - at least 66 dBOhm
     - 71.27
     - 69.36
     - ff_hot
     - extracted core, other blocks schematic
     - met
   * - -3 dB bandwidth of the transimpedance
     - at least 450 MHz
     - 1131
     - 908.1
     - ss_hot
     - extracted core, other blocks schematic
     - met
   * - Peaking of the transimpedance above its 10 MHz value, 5 uA mean photocurrent
     - at most 1.5 dB
     - 0.4095
     - 0.4372
     - ff_cold
     - extracted core, other blocks schematic
     - met
   * - Phase margin of the TIA feedback loop
     - at least 50 deg
     - 69.05
     - 66.96
     - ss_cold
     - extracted core, other blocks schematic
     - met
   * - Input-referred noise current, 1 to 500 MHz, rms
     - at most 400 nA
     - 76.07
     - 90.54
     - ff_hot
     - extracted core, other blocks schematic
     - met
   * - THD at 150 uA peak-to-peak, 50 MHz
     - at most -30 dBc
     - -44.74
     - -40
     - ff_hot
     - extracted core, other blocks schematic
     - met
   * - Output common-mode shift, 10 uA against 1 mA PRBS
     - at most 50 mV
     - 0.5478
     - 12.13
     - ss_hot
     - extracted core, other blocks schematic
     - met
   * - Vertical eye opening at 1 mA peak-to-peak, share of the differential swing
     - at least 50 %
     - 93.13
     - 85.84
     - ff_cold
     - extracted core, other blocks schematic
     - met
   * - Vertical eye opening at 10 uA peak-to-peak (the eye must be open)
     - at least 1 %
     - 99
     - 94.44
     - ss_hot
     - extracted core, other blocks schematic
     - met
   * - Low cutoff set by the offset loop, at 5 uA and 500 uA mean photocurrent
     - at most 1000 kHz
     - 242.2
     - 324.6
     - ff_cold iavg=0.0005
     - extracted core, other blocks schematic
     - met
   * - Phase margin of the offset loop, at 5 uA and 500 uA mean photocurrent
     - at least 60 deg
     - 86.71
     - 83.69
     - ff_hot iavg=0.0005
     - extracted core, other blocks schematic
     - met
   * - Power-up to a settled output, 500 uA mean photocurrent
     - at most 10 us
     - 8.244
     - 8.67
     - ss_hot
     - extracted core, other blocks schematic
     - met
   * - Test-mode transimpedance against the AC value, untrimmed
     - at most 10 %
     - 1.069
     - 2.142
     - ff_hot
     - extracted core, other blocks schematic
     - met
   * - Test-mode transimpedance against the AC value, fixed-seed mismatch
     - at most 10 %
     - -
     - 2.621
     - tt sample 19
     - extracted core, other blocks schematic
     - met
   * - Supply current, test circuits off
     - at most 14 mA
     - 7.72
     - 7.72
     - tt
     - extracted core, other blocks schematic
     - met
   * - Whole circuit: open eye at 10 uA PRBS, then the test sequence passes
     - at least 1
     - 1
     - 1
     - tt
     - extracted core, other blocks schematic
     - met
   * - Whole circuit at every corner
     - at least 1
     - 1
     - 1
     - tt
     - extracted core, other blocks schematic
     - met
   * - Model bandwidth against the extracted core
     - at most 10 %
     - 4.425
     - 5.763
     - ff_hot
     - model, block runs with the extracted core
     - met
   * - Sensitivity at 1e-9 BER, 2^15-1 PRBS, from the model
     - at most 5 uApp
     - 2.274
     - 2.73
     - ff_hot
     - model, block runs with the extracted core
     - stretch, met
   * - Overload (1 mA) over sensitivity, from the model
     - at least 46 dB
     - 52.86
     - 51.28
     - ff_hot
     - model, block runs with the extracted core
     - stretch, met
   * - Self-checking cocotb bench around the model, failed tests
     - at most 0
     - 0
     - 0
     - tt
     - RTL and gates in Icarus
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - 0
     - tt
     - RTL and gates in Icarus
     - met
   * - Worst setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 11.87
     - 11.87
     - tt
     - OpenROAD flow
     - met
   * - Worst hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.101
     - 0.101
     - tt
     - OpenROAD flow
     - met
   * - Violations after detailed routing
     - at most 0
     - 0
     - 0
     - tt
     - OpenROAD flow
     - met
   * - Mean OUTP - OUTN over the measured 1 mA patterns, integrator at the null
     - at least -2, at most 2 mV
     - 0.3615
     - -0.5147
     - ff_hot
     - extracted core, other blocks schematic
     - met
   * - Vertical eye opening at 1 mA peak-to-peak after the loop has nulled
     - at least 50 %
     - 94.15
     - 90.06
     - ff_hot
     - extracted core, other blocks schematic
     - met
   * - Output common-mode shift, 10 uA against 1 mA PRBS, after the loop has nulled
     - at most 50 mV
     - 6.765
     - 14.86
     - ss_hot
     - extracted core, other blocks schematic
     - met
   * - Offset-loop residual at zero differential, input-referred, 5 uA mean, fixed-seed mismatch
     - at most 1 uA
     - -
     - 0.6415
     - tt iavg=5e-06 sample 15
     - extracted core, other blocks schematic
     - met
   * - Peaking of the transimpedance, slow transistors at -40 C and 1.98 V, 5 uA mean photocurrent
     - at most 1.5 dB
     - -
     - 0.4377
     - ss_cold vdd=1.98
     - extracted core, other blocks schematic
     - met
   * - Peaking of the transimpedance above its 10 MHz value, 60 to 500 uA mean photocurrent
     - at most 1.5 dB
     - 0.9785
     - 1.124
     - ss_cold iavg=0.0005
     - extracted core, other blocks schematic
     - met
   * - Peaking of the transimpedance, 500 uA mean photocurrent, supply and temperature crossings
     - at most 1.5 dB
     - 1.093
     - 1.169
     - ss_cold iavg=0.0005 temp=-40 vdd=1.98
     - extracted core, other blocks schematic
     - met
   * - OUT against ROUT after a 50 mV supply step in 1 ns, from 1 ns after the edge
     - at most 5 mV
     - 1.548
     - 3.154
     - ss_hot
     - extracted core, other blocks schematic
     - met
   * - OUTP - OUTN against its level before a 50 mV supply step in 1 ns, from 10 ns after the edge
     - at most 5 mV
     - 1.237
     - 1.951
     - ss_cold
     - extracted core, other blocks schematic
     - met
   * - Input-referred noise current, 1 to 500 MHz, rms, 5 uA mean photocurrent
     - at most 90 nA
     - 76.07
     - 90.54
     - ff_hot
     - extracted core, other blocks schematic
     - missed, listed in signoff/pending
   * - Input-referred noise current, 1 to 500 MHz, rms, 500 uA mean photocurrent
     - at most 200 nA
     - 148.5
     - 174.1
     - ff_hot iavg=0.0005
     - extracted core, other blocks schematic
     - met
   * - Low cutoff set by the offset loop, 15, 30 and 60 uA mean photocurrent
     - at most 1000 kHz
     - 124.4
     - 240.9
     - ff_cold iavg=6e-05
     - extracted core, other blocks schematic
     - met
   * - Phase margin of the offset loop, 15, 30 and 60 uA mean photocurrent
     - at least 60 deg
     - 86.53
     - 84.93
     - ff_cold iavg=6e-05
     - extracted core, other blocks schematic
     - met
   * - Low cutoff set by the offset loop without light
     - at least 7 kHz
     - 10.91
     - 8.094
     - ss_hot iavg=0
     - extracted core, other blocks schematic
     - met
   * - Dark aid off 15 us after a dark power-up, fixed-seed mismatch
     - at least 1
     - -
     - 1
     - ss_hot sample 1
     - extracted core, other blocks schematic
     - met
   * - Eye at 10 uA pp PRBS 10 us after the mean light steps 5 to 500 uA and after it steps back
     - at least 1 %
     - 88.57
     - 86.07
     - ss_cold
     - extracted core, other blocks schematic
     - met
   * - Wrong reads of both comparators at 5 mV from the post-amplifier's load resistor, out of 32
     - at most 0 reads
     - 0
     - 0
     - tt level=-0.2
     - schematic
     - met
   * - Worst delay from the strobe to the comparator output at 5 mV
     - at most 5 ns
     - 1.45
     - 2.84
     - ss_hot level=-0.2
     - schematic
     - met
   * - Supply current of both comparators 100 ns after the last strobe
     - at most 500 nA
     - 9.566
     - 240.3
     - ff_hot level=0
     - schematic
     - met
   * - Capacitance at a comparator's INP while idle, at 100 MHz
     - at most 20 fF
     - 15.57
     - 16.15
     - ss_cold level=1
     - schematic
     - met
   * - Input-referred offset of a comparator, fixed-seed mismatch
     - at most 15 mV
     - -
     - 9.375
     - ff_cold level=1 sample 1
     - schematic
     - met
   * - DAC LSB from codes 0 and 15 against 10 uA, bias from the bias block, IOUT at 0.6 V
     - at least -2, at most 2 %
     - 0.1524
     - 1.013
     - ff_hot
     - schematic
     - met
   * - DAC nonlinearity against the line through codes 0 and 15
     - at most 2 % FS
     - 3.812e-12
     - 4.924e-11
     - ss_cold
     - schematic
     - met
   * - DAC nonlinearity against the line through codes 0 and 15, fixed-seed mismatch
     - at most 2 % FS
     - -
     - 0.3312
     - tt sample 6
     - schematic
     - met
   * - Spread of the DAC full scale with IOUT from 0.3 to 0.9 V
     - at most 0.5 %
     - 0.03866
     - 0.09646
     - ss_hot
     - schematic
     - met
   * - Leakage into IOUT with TEST low, IOUT from 0.2 to 0.9 V, codes at 15
     - at most 10 nA
     - 0.0208
     - 0.02544
     - ff_hot
     - schematic
     - met
   * - Capacitance at IOUT with TEST low, at 100 MHz, IOUT at 0.2, 0.6 and 0.9 V
     - at most 30 fF
     - 13.07
     - 14.79
     - ss_hot
     - schematic
     - met
   * - DAC full scale 2 us after TEST rises, against a copy held on
     - at most 0.5 %
     - 0
     - 0
     - tt
     - schematic
     - met
   * - DAC current into IOUT before TEST rises, codes at 15
     - at most 10 nA
     - 0.008404
     - 0.01304
     - ff_hot
     - schematic
     - met
   * - Worst error of a multi-finger device against as many single-finger copies
     - at most 1 %
     - 0.001228
     - 0.001228
     - tt
     - schematic
     - met
   * - Dark power-up, TEST at 20 us, the production sequence passes
     - at least 1
     - 1
     - 1
     - tt
     - extracted core, other blocks schematic
     - met
   * - Drift of OUTP - OUTN over 300 us with TEST held, share of the code span
     - at most 1 %
     - 0.08762
     - 0.3032
     - ff_cold
     - extracted core, other blocks schematic
     - met
   * - Test-mode transimpedance found by the tester procedure against the same receiver's AC value, fixed-seed mismatch
     - at most 10 %
     - -
     - 4.032
     - ff_hot sample 2
     - extracted core, other blocks schematic
     - met
   * - Tester procedure: PASS at the threshold found by the comparators, and no read against an earlier one
     - at least 1
     - -
     - 1
     - ff_hot sample 1
     - extracted core, other blocks schematic
     - met
   * - Test-mode transimpedance against the AC value, IREF at 18 and 22 uA, LSB taken as IREF/2
     - at most 10 %
     - 1.242
     - 2.254
     - ff_hot iref=1.8e-05
     - extracted core, other blocks schematic
     - met
   * - Test-mode transimpedance found by the tester procedure, IREF at 18 and 22 uA, LSB taken as IREF/2
     - at most 10 %
     - -
     - 2.273
     - ff_hot iref=1.8e-05
     - extracted core, other blocks schematic
     - met
   * - Tester procedure at IREF of 18 and 22 uA: PASS at the threshold found, and no read against an earlier one
     - at least 1
     - -
     - 1
     - ff_hot iref=1.8e-05
     - extracted core, other blocks schematic
     - met
   * - Tester procedure from a dark power-up, TEST first raised after the dark wait
     - at least 1
     - -
     - 1
     - ss_hot powerup=1
     - extracted core, other blocks schematic
     - met
   * - Reads near a level that contradict another read of the same comparator, out of 32
     - at most 0 reads
     - -
     - 0
     - ss_cold iref=1.8e-05
     - extracted core, other blocks schematic
     - met
   * - Both comparators read 1 and 0 over the thresholds of the repeatability bench
     - at least 1
     - -
     - 1
     - ss_cold iref=1.8e-05
     - extracted core, other blocks schematic
     - met
   * - Read-to-read scatter of OUTP at code 10 and OUTN at code 5 after the 20 us re-null
     - at most 1 mV
     - -
     - 0.01294
     - ss_cold iref=1.8e-05
     - extracted core, other blocks schematic
     - met
   * - Sequencer in d_cosim with behavioural comparators: RESULT and PASS right, PASS low above every level
     - at least 1
     - 1
     - 1
     - tt
     - RTL in d_cosim, behavioural comparators
     - met
   * - Mid-band transimpedance at 10 MHz predicted by the model from its block runs
     - at least 66 dBOhm
     - 71.86
     - 70.04
     - ff_hot
     - model, block runs with the extracted core
     - met
   * - Committed output levels of the sequencer's bench against the model's, four codes and the null
     - at most 1 mV
     - 0
     - 0
     - tt
     - model, block runs with the extracted core
     - met

The drawn core's own sign-off in the same run ended PASS, with spec.zt_main 2.2, tia_core.area_um2 6102, tia_core.wiring_fF 449.3.

.. end of the results table

Model beside the transistors
----------------------------

The Python model takes its parameters from block runs at each corner (the open-loop TIA,
the post-amplifier, the closed chain's low cutoff and noise, and a DC sweep with the
offset loop's sink held) and predicts the chain's response, its large-signal behaviour and
its sensitivity. The table sets its figures beside the transistor benches' at the same
corner. The model's compression and common-mode shift come from the held DC sweep, so
they are static, and the benches run the whole circuit with its loop.

.. model beside: generated by doc/results.py; do not edit by hand

Figures from the CI run of commit d7437c2 (.ci/run on a clean clone, 2026-12-23, 55.7 minutes and 314 CPU-minutes on 8 cores); printed, not judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Model
     - Transistors
     - Transistor bench
   * - tt
     - transimpedance at 10 MHz (dBOhm)
     - 71.86
     - 71.27
     - ac
   * - tt
     - -3 dB bandwidth (MHz)
     - 1081
     - 1131
     - ac
   * - tt
     - compression at 150 uApp
     - 0.9875
     - 0.9872
     - thd: fundamental at 50 MHz over Zt(10 MHz)
   * - tt
     - THD at 150 uApp (dBc)
     - -49.77
     - -44.74
     - thd at 50 MHz; the model's is static
   * - tt
     - compression at 1 mApp
     - 0.3678
     - 0.3746
     - eye: mean swing at 1 mA over 100 times that at 10 uA
   * - tt
     - common-mode shift at 1 mApp (mV)
     - 13.94
     - 0.5478
     - eye: 1 mA PRBS against 10 uA
   * - tt
     - low cutoff at 5 uA (kHz)
     - 13.37
     - 13.37
     - loop
   * - ss_cold
     - transimpedance at 10 MHz (dBOhm)
     - 73.18
     - 72.62
     - ac
   * - ss_cold
     - -3 dB bandwidth (MHz)
     - 1027
     - 1063
     - ac
   * - ss_cold
     - compression at 150 uApp
     - 0.9827
     - 0.9843
     - thd: fundamental at 50 MHz over Zt(10 MHz)
   * - ss_cold
     - THD at 150 uApp (dBc)
     - -45.25
     - -44
     - thd at 50 MHz; the model's is static
   * - ss_cold
     - compression at 1 mApp
     - 0.2845
     - 0.2809
     - eye: mean swing at 1 mA over 100 times that at 10 uA
   * - ss_cold
     - common-mode shift at 1 mApp (mV)
     - 27.06
     - 6.718
     - eye: 1 mA PRBS against 10 uA
   * - ss_cold
     - low cutoff at 5 uA (kHz)
     - 13.86
     - 13.85
     - loop
   * - ss_hot
     - transimpedance at 10 MHz (dBOhm)
     - 73.16
     - 72.46
     - ac
   * - ss_hot
     - -3 dB bandwidth (MHz)
     - 873.1
     - 908.1
     - ac
   * - ss_hot
     - compression at 150 uApp
     - 0.977
     - 0.9801
     - thd: fundamental at 50 MHz over Zt(10 MHz)
   * - ss_hot
     - THD at 150 uApp (dBc)
     - -43.75
     - -41.78
     - thd at 50 MHz; the model's is static
   * - ss_hot
     - compression at 1 mApp
     - 0.2901
     - 0.2755
     - eye: mean swing at 1 mA over 100 times that at 10 uA
   * - ss_hot
     - common-mode shift at 1 mApp (mV)
     - 33.31
     - 12.13
     - eye: 1 mA PRBS against 10 uA
   * - ss_hot
     - low cutoff at 5 uA (kHz)
     - 11.51
     - 11.5
     - loop
   * - ff_cold
     - transimpedance at 10 MHz (dBOhm)
     - 70.25
     - 69.72
     - ac
   * - ff_cold
     - -3 dB bandwidth (MHz)
     - 1318
     - 1383
     - ac
   * - ff_cold
     - compression at 150 uApp
     - 0.9901
     - 0.9881
     - thd: fundamental at 50 MHz over Zt(10 MHz)
   * - ff_cold
     - THD at 150 uApp (dBc)
     - -50.79
     - -43.96
     - thd at 50 MHz; the model's is static
   * - ff_cold
     - compression at 1 mApp
     - 0.4016
     - 0.4203
     - eye: mean swing at 1 mA over 100 times that at 10 uA
   * - ff_cold
     - common-mode shift at 1 mApp (mV)
     - -2.762
     - 7.611
     - eye: 1 mA PRBS against 10 uA
   * - ff_cold
     - low cutoff at 5 uA (kHz)
     - 15.92
     - 15.92
     - loop
   * - ff_hot
     - transimpedance at 10 MHz (dBOhm)
     - 70.04
     - 69.36
     - ac
   * - ff_hot
     - -3 dB bandwidth (MHz)
     - 1021
     - 1084
     - ac
   * - ff_hot
     - compression at 150 uApp
     - 0.9874
     - 0.9851
     - thd: fundamental at 50 MHz over Zt(10 MHz)
   * - ff_hot
     - THD at 150 uApp (dBc)
     - -46.31
     - -40
     - thd at 50 MHz; the model's is static
   * - ff_hot
     - compression at 1 mApp
     - 0.4207
     - 0.4437
     - eye: mean swing at 1 mA over 100 times that at 10 uA
   * - ff_hot
     - common-mode shift at 1 mApp (mV)
     - -0.04705
     - 5.28
     - eye: 1 mA PRBS against 10 uA
   * - ff_hot
     - low cutoff at 5 uA (kHz)
     - 12.51
     - 12.51
     - loop

Sensitivity at 1e-9 BER and dynamic range (1 mA over the sensitivity), from the model. The
full-band noise is the output noise from 10 kHz to 1 THz, with its power-law tail beyond,
over the mid-band transimpedance: what the limiting amplifier sees. The sensitivity and
dynamic range rows use it.
The 1 to 500 MHz figures integrate the input-referred density over the specification's
noise window. The photodiode's shot noise is left out of both; the last column gives what it
would add over the full band at 5 uA mean photocurrent.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise, full band (nA)
     - Noise, 1 to 500 MHz (nA)
     - Sensitivity, full band (uApp)
     - Sensitivity, 1 to 500 MHz (uApp)
     - Dynamic range, full band (dB)
     - Dynamic range, 1 to 500 MHz (dB)
     - Shot noise at 5 uA (nA)
   * - tt
     - 186.6
     - 78.07
     - 2.274
     - 0.9515
     - 52.86
     - 60.43
     - 44.37
   * - ss_cold
     - 147.3
     - 65.17
     - 1.795
     - 0.7942
     - 54.92
     - 62
     - 43.04
   * - ss_hot
     - 176.9
     - 82.87
     - 2.152
     - 1.008
     - 53.34
     - 59.93
     - 39.71
   * - ff_cold
     - 189.7
     - 72.94
     - 2.316
     - 0.8908
     - 52.7
     - 61
     - 49.04
   * - ff_hot
     - 224.3
     - 92.83
     - 2.73
     - 1.13
     - 51.28
     - 58.94
     - 43.41

.. end of the model beside

Typical curves
--------------

Made by ``doc/plots.py`` from the run named under Electrical characteristics, except the
drawn core, which ``doc/layout_plot.py`` draws from the GDS.

.. figure:: transimpedance.png

   Transimpedance, OUTP - OUTN over the photocurrent, at the five corners (ac bench,
   5 uA mean). The low cutoff is the offset loop's.

.. figure:: eye_tt.png

   Eyes at 10 uA and 1 mA peak-to-peak, 2^7-1 PRBS at 622.08 Mb/s, typical corner (eye
   bench, two bit periods folded).

.. figure:: noise_density.png

   Input-referred noise density, 1 to 500 MHz, at the five corners (noise bench at 5 uA
   of mean light; the photodiode's shot noise left out).

.. figure:: test_transfer.png

   Test mode: OUTP, OUTN and OUTP - OUTN at the four DAC codes, at the five corners
   (testmode bench, levels averaged over each code's 100 ns).

.. figure:: tia_core_layout.png

   The drawn TIA core, main and replica.

Production test
---------------

With the photodiode dark and TEST low, the offset loop nulls the outputs. Raising TEST
switches the loop amplifier off, so the integrator holds that null, and switches a
75 uA sink into IN. The DAC codes 0, 5, 10 and 15 then put -75, -25, +25 and +75 uA
into IN about the nulled point, and the sequencer reads both outputs against VTH at
each code.

The tester sees the outputs only through the comparators, so it finds the DC level of
each output at each code by moving VTH between sequences. We keep TEST high for no
longer than one sequence. A tester's DC source needs tens of microseconds or more to
settle after a step, and the held null drifts while TEST is high (by up to 0.30 % of the
span between codes 15 and 0 over 300 us at ff_cold, hold bench, CI run of commit
0afc076). VTH is therefore moved only while TEST is low, and every read starts from a
fresh null.

1. Power-up. Apply VDD and IREF (18 to 22 uA, its value known to the tester), keep the
   photodiode dark, hold TEST and START low and RST_N low for at least two clock cycles
   with CLK running, then raise RST_N. Wait at least 250 us with TEST low, so that the
   slowest part's dark loop has nulled (five of its time constants at ss_hot).
2. Read. A read at a threshold V runs as follows.

   a. With TEST low, set VTH to V and wait at least 20 us, and until VTH has settled
      within 1 mV. The loop nulls again during this wait.
   b. Raise TEST and wait 2 us. By then the DAC's full scale is within 0.5 % of a copy
      held on (row dac_start), and the test sink has settled.
   c. Pulse START for one clock cycle, wait for DONE (about 25 cycles, 0.5 us at
      50 MHz) and read RESULT[7:0]. Then drop TEST for the next read.

   RESULT[2k] is CMPP and RESULT[2k+1] is CMPN at step k (codes 0, 5, 10 and 15). A
   decision is 1 when that output lies above V at that code. TEST is high for about
   2.5 us in each read.
3. Search. Each of the eight decisions gets a bracket, which starts as the window from
   VDD - 0.70 V to VDD - 0.06 V. A read at V moves the low end of a bracket that holds V up
   to V where the decision is 1, and its high end down to V where it is 0, so one read
   narrows every bracket that holds V. The next read goes to the middle of the widest
   bracket, and the search ends when no bracket is wider than 5 mV. Each level is the
   middle of its bracket, within 2.5 mV. For example, at the typical corner (1.8 V)
   the first read is at 1.42 V, the middle of the window, and each decision that reads
   1 there leaves its bracket from 1.42 to 1.74 V. The search takes 24 to 34 reads in
   the tester bench's runs (below), under 1 ms at 22.5 us a read.
4. Checks. The part fails when a decision contradicts an earlier read (a 1 at or above
   a threshold that read 0, or a 0 at or below one that read 1), or when a bracket
   ends at an edge of the window.
5. Transimpedance. The test-mode transimpedance is the least-squares slope of
   OUTP - OUTN against the DAC current, which steps by 5 LSB about the held null
   (-7.5, -2.5, +2.5 and +7.5 LSB), so it is
   (-7.5 y0 - 2.5 y5 + 2.5 y10 + 7.5 y15) / (125 LSB) with y the differential levels in
   volts and the LSB IREF/2 from the current that the tester forces (10 uA at 20 uA).
   A comparator's offset moves its four levels alike and drops out of the slope. In
   six fixed-seed samples at ff_hot and ss_cold the slope found by the search lies
   within 5.4 % of the same receiver's AC transimpedance at 10 MHz, and within 2.3 %
   on the nominal part with IREF at 18 and 22 uA (rows tester_transimpedance and
   tester_transimpedance_iref, CI run of commit 0afc076). The testmode bench, which
   averages the outputs themselves, gives 0.11 to 2.15 % over the five corners, at most
   4.5 % in 20 samples at tt and at most 2.27 % with IREF at 18 and 22 uA (same run).
   The specification allows 10 %.
6. Go/no-go. PASS needs OUTP below VTH at codes 0 and 5 and above it at 10 and 15, and
   OUTN the other way round. The go/no-go threshold is the middle of the window between
   the higher of the levels OUTP(5) and OUTN(10) and the lower of OUTP(10) and OUTN(5),
   all from step 3. One read at that threshold must end with DONE and PASS high. At the
   typical corner the window runs from 1.39 to 1.48 V, and the threshold is 1.44 V.
7. Limits. A part passes when steps 4 and 6 pass and the test-mode transimpedance lies
   between 2.2 kOhm and 4.7 kOhm. The lower limit is the specification's 66 dBOhm
   (2.0 kOhm) at 10 MHz raised by the 10 % allowed between the test-mode and the AC
   transimpedance. The upper one is the highest AC value over the corners
   (4.27 kOhm, ss_cold, testmode bench in the same run) raised by the same 10 %.

The window of step 3 reaches above the range over which the comparators are shown to
decide 5 mV (VTH in the operating conditions), but the levels themselves lie inside it.
Over the corners and codes OUTP and OUTN run from VDD - 0.57 V (code 0, ss_hot) to
VDD - 0.19 V (code 15, ff_cold) with IREF at 20 uA (testmode bench on the same run), and
OUTP at code 0 reaches VDD - 0.64 V at ss_hot with IREF at 22 uA (single tester run).

The tester testbench (``tester``) runs steps 2 to 6 on one receiver, with the
comparators and every other block as transistors, at ff_hot and ss_cold with
fixed-seed mismatch at IREF of 20 uA and on the nominal part at 18 and 22 uA, and once
from a dark power-up at ss_hot, where it runs step 1 with its 250 us wait. It first takes the AC transimpedance of that receiver at 10 MHz
with TEST low, and then runs the search dark from the nulled operating point, with the
full 20 us of TEST low before each read and VTH driven through 1 kohm onto 100 pF.
Note that it drives the codes and STROBE from bench sources with the sequencer's timing
(four cycles at each code, STROBE for one cycle, the decisions taken a cycle later)
rather than co-simulating the RTL, and forms PASS from the decisions as the sequencer
does. With the RTL co-simulated, the 50 MHz clock edges made each read about half as
long again. The RTL's own sequence runs in the whole, test-entry and seq_cosim
benches. It places a breakpoint every 50 ps over the first 4 ns of each strobe, since
a latch that regenerates over a coarse time step decides by its integration history
near balance and reads contradictions that the circuit does not make. The testbench
does not run a slow tester source, comparator noise or the limits of step 7. Without mismatch a run costs about 1.1 CPU-minutes at
ff_hot (26 reads, ``signoff sim signoff/soatia.toml tester --corner ff_hot --samples 0``).
