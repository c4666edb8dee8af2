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
           +----v--------------+          offset_loop sink: I0 + integrated correction
           | tia_core   main   |--OUT--------------+     (held in TEST, plus a 75 uA test sink)
           |  cascode CS + Rf  |                   v                      ^
           |   replica + 250 fF|--ROUT--[RC]--> [postamp] --OUTP/OUTN--+--+ RC, OTA, 59 pF
           +-------------------+                     150 fF each      +--> strongarm x2 vs VTH
                 RIN <--- offset_loop fixed I0 sink
      bias: 20 uA IREF -> VCAS, VBP, tails, I0, test sink, DAC bias    soatia_seq: code, STROBE, RESULT, PASS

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
     - 20 uA
     - into IREF from a current source to VDD
   * - Photodiode
     - 250 fF, cathode to VDD, anode to IN
     - its shot noise is not in the noise figures
   * - Signal photocurrent
     - 10 uA to 1 mA peak-to-peak, 622.08 Mb/s NRZ
     - 100 ps edges, 2^7-1 PRBS in the eye benches
   * - Mean photocurrent
     - dark to 500 uA
     - the offset loop's figures hold at 5 uA and 500 uA
   * - Load on OUTP and OUTN
     - 150 fF each
     - the limiting amplifier's input
   * - Tester threshold VTH
     - VDD - 0.62 V to VDD - 0.16 V
     - the range over which the comparators are shown to decide 5 mV
   * - Tester clock CLK
     - 50 MHz
     - the sequencer's clock; logic levels are VSS and VDD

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

   Input-referred noise density, 1 to 500 MHz, at the five corners (noise bench; the
   photodiode's shot noise left out).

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
into IN about the nulled point. The tester proceeds as follows.

1. Power-up. Apply VDD and the 20 uA IREF, keep the photodiode dark, hold TEST and START
   low and RST_N low for at least two clock cycles with CLK running, then raise RST_N.
   Wait at least 20 us with TEST low, so the offset loop has nulled. The test-entry
   testbench powers a dark part, raises TEST at 20 us and passes the sequence at every
   corner.
2. Raise TEST and wait 2 us. The DAC reaches 99 % of its full scale about 200 ns after
   TEST; the rest is margin for the test sink and the held loop.
3. Threshold sweep. Step VTH from VDD - 0.65 V to VDD - 0.15 V in steps of 2 mV
   (251 steps); the outputs' levels at the four codes lie between VDD - 0.60 V and
   VDD - 0.19 V over the corners (testmode bench). At each step let VTH settle, pulse
   START for one clock cycle and wait for DONE. A sequence holds each code four cycles,
   strobes the comparators for one cycle and samples them one cycle later, so DONE
   rises about 25 cycles (0.5 us at 50 MHz) after START. Read RESULT[7:0]. TEST stays
   high for the whole sweep, about 125 us at 0.5 us a step.
4. Levels. RESULT[2k] is CMPP and RESULT[2k+1] is CMPN at step k (codes 0, 5, 10, 15).
   Each decision is 1 while VTH is below that output's level and 0 above it; take the
   midpoint of the two VTH steps between which it flips as the DC level of that output
   at that code. A decision that flips more than once, or upwards, fails the part.
5. Transimpedance. The test-mode transimpedance is the least-squares slope of
   OUTP - OUTN against the DAC current (-75, -25, +25, +75 uA), which is
   (-75 y0 - 25 y5 + 25 y10 + 75 y15) / 12500 uA^2 with y the differential levels in
   volts. It tracks the AC transimpedance at 10 MHz within 3.5 % over the corners and
   within 6.7 % under fixed-seed mismatch (testmode rows; the specification allows 10 %).
6. Limits. A part passes when the decisions flip once each, PASS was 1 at the null's
   threshold (below), and the test-mode transimpedance lies between 2.2 kOhm and
   4.9 kOhm. The lower limit is the specification's 66 dBOhm (2.0 kOhm) at 10 MHz
   raised by the 10 % allowed between the test-mode and the AC transimpedance; the upper
   one is the highest AC value over the corners (4.47 kOhm, ss_cold) raised by the same
   10 %. Over a 300 us hold the null drifts by at most 0.73 % of the span between codes
   15 and 0 (hold bench, ff_hot), so a sweep of up to 300 us reads the levels to better
   than 1 % of the span; a longer sweep drops TEST for 20 us to null again.

A single go/no-go run sets VTH to the output common mode measured at rest on the same
part (TEST low, dark), then follows steps 2 and 3 once and reads PASS. PASS is 1 when
OUTP reads 0, 0, 1, 1 and OUTN reads 1, 1, 0, 0 over the four codes. If TEST falls
during a run, the sequencer stops with PASS = 0, and the loop resumes from its held
state.
