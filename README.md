# Soatia

Soatia is the optical-receiver front end of our SKY130 optical-link chip. A 250 fF
photodiode drives a cascode shunt-feedback transimpedance amplifier whose load resistor
has a PMOS current source beside it, a matched replica sets the reference level, and a
degenerated differential post-amplifier drives 150 fF of limiting-amplifier input on
each output. Main and replica TIA are drawn in Magic and simulated extracted. An
integrating offset loop sinks the mean photocurrent at the TIA input, so the outputs
cross at zero differential from 10 uA to 1 mA of light, and a slew boost settles it
within 10 us of power-up. For production test without light, a TEST pin holds the
loop, a 4-bit current DAC steps the input, and two StrongARM comparators read the
outputs against a tester threshold under a small SystemVerilog sequencer.

```
            VDD (photodiode cathode)
             |
           [PD 250 fF]        test_dac (4 b, 10 uA LSB, cascoded, on in TEST)
             |                    |
   IN -------+--------------------+----------------+
             |                                     |
        +----v--------------+          offset_loop sink: I0 + integrated correction
        | tia_core   main   |--OUT-------------+          (held in TEST, plus a 75 uA test sink)
        |  cascode CS + Rf  |                  v                     ^
        |   replica + 250 fF|--ROUT--[RC]-->[postamp]--OUTP/OUTN--+--+ RC, OTA, 59 pF
        +-------------------+                     150 fF each    +--> strongarm x2 (OUTP, OUTN vs VTH)
              RIN <--- offset_loop fixed I0 sink
   bias: 20 uA IREF -> VCAS, VBP, tails, I0, test sink, DAC bias   soatia_seq: code, STROBE, RESULT, PASS
```

## Results

Figures from the CI run of commit d715c16 (`.ci/run` on a clean clone, 2026-12-22,
26.5 minutes on 8 cores). Every bench that contains the TIA core (main and replica)
simulates its extracted layout. The other blocks are still schematics with estimated
wire loads, which is why signoff calls those rows "on the schematic", and the Status
column names the extracted core where a row judges it. The model rows come from the
Python model, whose block runs include the extracted core. The tt column gives the
typical corner (the worse case where a row has several), and Worst is taken over the
five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) unless the row names its own.
Rows listed in `signoff/pending` are unmet.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Transimpedance, differential, at 10 MHz | at least 66 dBOhm | 71.65 | 69.795 | ff_hot | met on the extracted core, other blocks schematic |
| -3 dB bandwidth of the transimpedance | at least 450 MHz | 1015 | 820.81 | ss_hot | met on the extracted core, other blocks schematic |
| Peaking of the transimpedance above its 10 MHz value | at most 1.5 dB | 1.176 | 1.3131 | ff_cold | met on the extracted core, other blocks schematic |
| Phase margin of the TIA feedback loop | at least 50 deg | 72.22 | 68.832 | ss_cold | met on the extracted core, other blocks schematic |
| Input-referred noise current, 1 to 500 MHz, rms | at most 400 nA | 174.7 | 195.43 | ff_hot | met on the extracted core, other blocks schematic |
| THD at 150 uA peak-to-peak, 50 MHz | at most -30 dBc | -46.94 | -36.685 | ss_hot | met on the schematic |
| Output common-mode shift, 10 uA against 1 mA PRBS | at most 50 mV | 0.8688 | 8.4218 | ss_hot | met on the schematic |
| Vertical eye opening at 1 mA peak-to-peak, share of the differential swing | at least 50 % | 91.8 | 73.804 | ff_hot | met on the schematic |
| Vertical eye opening at 10 uA peak-to-peak (the eye must be open) | at least 1 % | 98.8 | 97.092 | ss_hot | met on the schematic |
| Low cutoff set by the offset loop, at 5 uA and 500 uA mean photocurrent | at most 1000 kHz | 126.6 | 170.55 | ff_cold iavg=0.0005 | met on the schematic |
| Phase margin of the offset loop, at 5 uA and 500 uA mean photocurrent | at least 60 deg | 76.28 | 73.597 | ff_cold iavg=0.0005 | met on the schematic |
| Power-up to a settled output, 500 uA mean photocurrent | at most 10 us | 6.46 | 7.4436 | ss_hot | met on the schematic |
| Test-mode transimpedance against the AC value, untrimmed | at most 10 % | 2.849 | 3.5021 | ff_hot | met on the schematic |
| Test-mode transimpedance against the AC value, fixed-seed mismatch | at most 10 % | - | 6.637 | tt sample 1 | met on the schematic |
| Supply current, test circuits off | at most 14 mA | 7.634 | 7.6341 | tt | met on the schematic |
| Whole circuit: open eye at 10 uA PRBS, then the test sequence passes | at least 1 | 1 | 1 | tt | met on the schematic |
| Whole circuit at every corner | at least 1 | 1 | 1 | tt | met on the schematic |
| Model bandwidth against the extracted core | at most 10 % | 1.209 | 1.2092 | tt | met from the model, extracted core in the chain |
| Sensitivity at 1e-9 BER, 2^15-1 PRBS, from the model | at most 5 uApp | 2.264 | 2.5119 | ff_hot | met from the model, extracted core in the chain (stretch) |
| Overload (1 mA) over sensitivity, from the model | at least 46 dB | 52.9 | 52 | ff_hot | met from the model, extracted core in the chain (stretch) |
| Self-checking cocotb bench around the model, failed tests | at most 0 | 0 | 0 | tt | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | 0 | tt | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 11.87 | 11.869 | tt | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.101 | 0.101 | tt | met |
| Violations after detailed routing | at most 0 | 0 | 0 | tt | met |
| Offset-loop residual at zero differential, input-referred, 5 uA mean, fixed-seed mismatch | at most 1 uA | - | 0.71489 | tt iavg=5e-06 sample 10 | met on the schematic |
| Peaking of the transimpedance, slow transistors at -40 C and 1.98 V | at most 1.5 dB | - | 1.3435 | ss_cold vdd=1.98 | met on the extracted core, other blocks schematic |
| OUT against ROUT after a 50 mV supply step in 1 ns, from 1 ns after the edge | at most 5 mV | 1.517 | 5.4483 | ss_cold | missed on the schematic |
| Wrong reads of both comparators at 5 mV from the post-amplifier's load resistor, out of 32 | at most 0 reads | 0 | 0 | tt level=0 | met on the schematic |
| Worst delay from the strobe to the comparator output at 5 mV | at most 5 ns | 1.28 | 2.44 | ss_hot level=0 | met on the schematic |
| Supply current of both comparators 100 ns after the last strobe | at most 500 nA | 9.566 | 240.35 | ff_hot level=0 | met on the schematic |
| Capacitance at a comparator's INP while idle, at 100 MHz | at most 20 fF | 15.57 | 16.149 | ss_cold level=1 | met on the schematic |
| Input-referred offset of a comparator, fixed-seed mismatch | at most 15 mV | - | 9.375 | ff_cold level=1 sample 1 | met on the schematic |
| DAC LSB from codes 0 and 15 against 10 uA, bias from the bias block, IOUT at 0.6 V | at least -2, at most 2 % | 0.1524 | 1.0128 | ff_hot | met on the schematic |
| DAC nonlinearity against the line through codes 0 and 15 | at most 2 % FS | 3.812e-12 | 4.9238e-11 | ss_cold | met on the schematic |
| DAC nonlinearity against the line through codes 0 and 15, fixed-seed mismatch | at most 2 % FS | - | 0.40389 | tt sample 9 | met on the schematic |
| Spread of the DAC full scale with IOUT from 0.3 to 0.9 V | at most 0.5 % | 0.03866 | 0.096456 | ss_hot | met on the schematic |
| Leakage into IOUT with TEST low, IOUT from 0.2 to 0.9 V, codes at 15 | at most 10 nA | 0.0208 | 0.025439 | ff_hot | met on the schematic |
| Capacitance at IOUT with TEST low, at 100 MHz, IOUT at 0.2, 0.6 and 0.9 V | at most 30 fF | 13.07 | 14.786 | ss_hot | met on the schematic |
| DAC full scale 2 us after TEST rises, against a copy held on | at most 0.5 % | 0 | 0 | tt | met on the schematic |
| DAC current into IOUT before TEST rises, codes at 15 | at most 10 nA | 0.008404 | 0.013039 | ff_hot | met on the schematic |
| Worst error of a multi-finger device against as many single-finger copies | at most 1 % | 0.001228 | 0.0012281 | tt | met |
| Dark power-up, TEST at 20 us, the production sequence passes | at least 1 | 1 | 1 | tt | met on the schematic |
| Drift of OUTP - OUTN over 300 us with TEST held, share of the code span | at most 1 % | 0.04224 | 0.73154 | ff_hot | met on the schematic |

The drawn core's own sign-off (`signoff/tia_core.toml`) passed in the same run: DRC
clean in KLayout and Magic, LVS matched, 5744 um2, 424 fF of extracted wiring
capacitance, and its row (main transimpedance at 1 MHz, core alone) at 2.28 kohm at
worst (ff_cold). Four planted faults were caught: R_f at half length (zt_diff), the
DAC bias unit three times too wide (testmode_corners), the PASS pattern swapped (the
cocotb bench) and a resistor stub drawn from the far pad (LVS of the core).

## Use

Soatia needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus
bridge, xschem, Magic, Netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD-flow-scripts
under `$FLOW_HOME`, and the sign-off command `signoff`, which judges every row of the specification. Only a
`signoff` verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`.

Set up and run the whole receiver at the typical corner:

```
python3 -m pip install -r requirements.txt
make sim
```

Run the tests and the sign-off, as CI does:

```
make test
```

`make build` netlists the schematics, draws the TIA core in Magic, builds the sequencer
image for ngspice's d_cosim and writes the PRBS stimuli, all under `build/`. `make test`
signs off both configurations, `signoff/tia_core.toml` (the drawn core: DRC, LVS,
extraction and its own row) and `signoff/soatia.toml` (every row of the specification). `bash .ci/run` installs the packages
and then runs `make build` and `make test`.

## Layout of the project

| Folder | Holds |
|---|---|
| design/ | leaf schematics (xschem), `soatia_afe.spice`, estimated wire loads of the undrawn blocks |
| layout/ | `tia_core.tcl`, the Magic script that draws main and replica TIA |
| rtl/ | the test sequencer and its d_cosim wrapper |
| benches/ | one ngspice deck a bench, and the measurement scripts |
| flow/ | ORFS configuration, SDC and timing script of the sequencer |
| signoff/ | `soatia.toml`, `tia_core.toml`, the locked limits, `pending` |
| tests/ | tests of the project's own scripts and logic |
| doc/ | datasheet, design review, design notes |
