Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
had the requirements and the plan alone. They worked cases through it by hand, and each
finding below was fixed in the plan before the circuits were drawn. A second set of cases
came later from another reading of the plan, also without simulation (O1 and O2).
The test-mode scheme and the offset loop then changed from the plan, and a reviewer
with no part in the change tried to break it, with small simulations of their own
(C1 to C6). Revision 2 of the plan, which closes the corners, was read by one more
reviewer with no part in it, by hand (R12 to R16). The "Now" column gives figures from
the CI run of commit d715c16 (``.ci/run`` on a clean clone), with the TIA core
extracted and the other blocks on their schematics, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Now
   * - R1
     - A proportional offset loop leaves about 30 uA of error at 5 uA mean, so the 10 uA
       eye, sliced at zero, never crosses; at ff_hot the loop may have no crossover.
     - blocks eye_10ua, function, loop_phase_margin
     - Integrating gm-C loop, filter pole above the crossover, eye judged at zero
       differential.
     - loop at every corner, iavg 5 and 500 uA, printing residual_ua; eye
     - residual 0.10 uA or less at every corner with 5 and 500 uA; eye_10ua 97.1 % or
       more at every corner
   * - R2
     - Post-amplifier tails budgeted at 150 mV starve at ss_cold, and a 1 mA "1" lifts the
       common mode.
     - blocks thd, cm_shift
     - OUT and ROUT lifted by I0 R_f (I0 = 180 uA), wide low-Vt pair, wide tails.
     - eye printing tail_min_v; thd
     - lit-side tail falls to 0.10 V (ss_cold) to 0.20 V (ff_hot); THD -36.7 dBc and
       cm_shift 8.4 mV at worst (ss_hot), both met
   * - R3
     - Test codes 0 to 150 uA drive the chain one way, so even-order error enters the slope.
     - blocks testmode rows
     - In test mode the loop's null is frozen and a 75 uA sink is switched into IN, so the
       codes sit at -75, -25, +25, +75 uA about the null. (The plan held the sink at
       I0 + 75 uA, which lost the null under mismatch; see the design notes.)
     - testmode printing zt_test_ohm and fit_residual_mv; thd printing hd2_dbc and hd3_dbc
     - fit residual 0.7 to 6.2 mV; HD2 -37.5 dBc at worst (ff_hot), HD3 -40.5 dBc at
       worst (ss_hot)
   * - R4
     - Reading OUTP alone assumes a fixed common mode.
     - blocks testmode_corners
     - Two comparators, the slope of OUTP - OUTN is the figure.
     - testmode printing zt_outp_twice_ohm and the tail voltages at codes 0 and 15
     - twice the OUTP slope reads 4736 against 4544 ohm (ss_cold) and 3307 against 3197
       ohm (ff_hot)
   * - R5
     - The DAC unit's V_SD moves from 0.68 to 1.30 V over corners, moving the LSB.
     - costs margin
     - Cascoded unit sources and a cascoded reference.
     - test_dac_dc at every corner, the DAC fed by the bias block (rows dac_lsb,
       dac_compliance); testmode printed the full scale of a separate DAC copy until that
       copy was dropped so that the bench holds one receiver
     - DAC full scale 149 to 152 uA over the corners, 147 to 155 uA over 20 mismatch
       samples (testmode, CI run of commit d715c16)
   * - R6
     - No fixed VTH passes the whole bench at every corner.
     - blocks function_corners
     - VTH at the output common mode of the operating point at the bench's own corner.
     - whole at every corner, printing vth_set
     - function_corners met at all five corners; VTH 1.19 V (ss_hot) to 1.66 V (ff_cold)
   * - R7
     - A 1 mA run that follows a 10 uA run starts 500 uA away from its operating point.
     - false results
     - Each amplitude has its own receiver in the eye deck, started from its own mean;
       the last two patterns are measured.
     - eye printing cm_1ma_pattern1_v and cm_1ma_pattern2_v
     - 1 mA common mode equal in both patterns within 0.1 mV at every corner
   * - R8
     - The replica without input capacitance has more peaking than the main loop, and its
       noise was left out of the budget.
     - costs margin
     - 250 fF MIM dummy at RIN, probe at ROUT and RFB, RC low-pass before the post-amplifier.
     - tia_loop printing pm_main_deg and pm_replica_deg; noise
     - main 68.8 deg, replica 81.8 deg at ss_cold (worst for both), on the extracted core
   * - R9
     - In 1 mA zeros at ss_cold IN falls to about 0.22 V and the sink leaves saturation.
     - costs margin
     - Wide sink (60 um, 12 fingers) with 150 ohm degeneration.
     - eye printing in_1ma_min_v
     - IN falls to 0.12 V at ss_cold in 1 mA zeros; eye_1ma 73.8 % or more
   * - R10
     - PASS alone gives the tester two points of the slope.
     - minor
     - The eight decisions are shown on RESULT[7:0].
     - cocotb threshold-sweep test
     - met, logic bench
   * - R11
     - TEST falling mid-run leaves the latch at its last decision.
     - minor
     - The sequencer stops with PASS = 0 when TEST falls.
     - cocotb test dropping TEST after the third strobe
     - met, logic bench
   * - O1
     - A plain mirror load leaves the loop amplifier's output near 0.9 V at ff_hot, above
       the sink gate it must reach, so OUT sticks high.
     - blocks eye_10ua
     - The loop amplifier is a current-mirror OTA whose NMOS mirror output reaches near
       VSS. More light raises the sink current.
     - loop printing ota_out_v at every corner
     - loop amplifier output 0.66 V (ff_hot, 5 uA) to 0.95 V (ss_cold, 500 uA)
   * - O2
     - The integrator nulls its own offset, which then sits at the slicing point; no run
       with mismatch covered the loop.
     - blocks eye_10ua in production
     - A weak-inversion pair of 128 um2 and long low-gm PMOS mirror units.
     - project row loop_residual_mismatch, 20 samples at 5 uA, at most 1 uA
     - worst of 20 samples 0.71 uA, met (R15)
   * - C1
     - The test-mode transimpedance reads 28 % high at every corner. The cause given,
       that finger counts do not ratio, came from plain ngspice runs (see R16). Under
       sign-off's setup fingers ratio exactly at tt and 4 to 8 % off at the process
       corners, where the kit scales its threshold shift by the total width.
     - blocks testmode rows
     - Every ratioed mirror of the bias block and the sinks built from repeated
       single-finger instances, which ratio at every corner.
     - testmode at every corner; planted fault dac_bias_double; fingers bench and
       project row finger_ratio
     - test-mode error 1.2 to 3.5 % over corners, 6.6 % worst of 20 mismatch samples;
       finger ratio within 0.002 % at tt, 4 to 8 % off at the process corners in single
       runs
   * - C2
     - The "75 uA" test sink carries 99 to 118 uA, so the codes are not centred on the null.
     - costs margin
     - As C1, the test sink is fifteen units of the reference's unit.
     - testmode printing y0, y5, y10, y15 and fit_residual_mv
     - codes read -0.33 to -0.24 V at code 0 and +0.24 to +0.35 V at code 15
   * - C3
     - With TEST held, OUTP - OUTN at a fixed code wanders by up to 24 mV over 300 us at
       ff_hot, about 4 % of the code span, which a long VTH sweep would put in the slope.
     - costs margin, not proven to block
     - TEST pulls the loop amplifier's mirror nodes to the rails (MCL1, MCL2, MCLM), so
       the leakage of its tail switch goes to the supply instead of VSINK.
     - hold testbench and project row hold_drift (300 us at code 0, at most 1 % of the
       code span)
     - 0.73 % at ff_hot, 0.18 % or less at the other corners, met
   * - C4
     - TEST raised before the loop has nulled (it needs 90 to 120 us from power-up)
       freezes the sink far from the null, and PASS reads 0.
     - blocks function in production if allowed
     - Slew boost and dark start aid on the integrator. The loop nulls within 20 us of a
       dark power-up, and the tester waits 20 us before TEST.
     - test_entry testbench and project row test_entry at every corner
     - passes at every corner, OUTP - OUTN within 0.3 mV of zero when TEST rises
   * - C5
     - The DAC was still settling 2 us after TEST at ss_cold.
     - costs margin
     - The DAC reviewed here had 10 pF on its cascode bias. The DAC now in the design has
       no such capacitor and reaches 99 % of full scale 200 ns after TEST in its own
       check deck; the benches wait 2 us.
     - testmode, whole
     - testmode rows met; whole circuit passes at every corner; the DAC reaches full
       scale within 0.5 % 2 us after TEST at every corner (dac_start)
   * - C6
     - The whole-circuit run keeps 5 uA of light through TEST instead of testing dark.
     - minor, coverage
     - The test-entry testbench powers the part up dark and runs the sequence from that
       null.
     - test_entry at every corner
     - met
   * - R12
     - A shared tail leaves the off-side tail I_T R_deg below the on side's source at
       full steer, as split tails do, and 2.4 mA in R_D of 0.45 to 0.51 kOhm pushes the
       on-side device into triode.
     - blocks cm_shift
     - Shared tail struck. R_D and R_deg sized together at 1.62 V with resistors high
       (300 and 250 Ohm at tt, gain near 1.9).
     - eye at every corner printing tail_min_v and cm_shift_mv; steer (DC sweep of
       OUT over the 1 mA PRBS range) at ss_hot, by hand
     - lowest tail 0.10 V (ss_cold) to 0.20 V (ff_hot), cm_shift 8.4 mV at worst
       (ss_hot); steer at ss_hot: OUT floor 0.14 V, off-side tail 0.13 V, on-side pair
       V_DS 0.12 V or more, common mode within 57 mV over the whole DC range
   * - R13
     - Degenerating or lengthening the tail sinks needs headroom that full steer does
       not have.
     - costs margin
     - Tail noise cut through the smaller R_deg.
     - noise breakdown at tt and ff_hot in the design notes ("Noise after revision 2")
     - noise 175 nA at tt and 195 nA at ff_hot (worst), post-amplifier tails 38 and 41 nA
       of it
   * - R14
     - The PMOS sources' bias line multiplies its reference's noise by the mirror
       ratio squared, and sharing VBP does not cancel it.
     - costs margin
     - VBP filtered inside tia_core by 200 kOhm and 2 pF to VDD (0.4 MHz).
     - noise breakdown naming the PMOS sources and the VBP line; vddstep with the
       project row supply_step_core
     - PMOS load sources 10 nA and VBP line under 1 nA at tt; after a 50 mV supply step
       OUT and ROUT agree within 0.4 mV for 100 ns, then the I0 reference moves them
       apart by up to 5.45 mV at ss_cold against the 5 mV row, listed with three attempts
   * - R15
     - The loop amplifier's own offset sits at the slicing point, so the same seed
       still misses loop_residual_mismatch.
     - blocks loop_residual_mismatch
     - Loop amplifier pair and mirrors sized for about 1 mV of input offset sigma.
     - loop_residual_mismatch, 20 fixed-seed samples
     - worst of 20 samples 0.71 uA against 1 uA, met
   * - R16
     - The comparator and DAC check decks ran plain ngspice without the kit's
       ``set ngbehavior=hsa``, so multi-finger devices were binned by their total width
       and were not the devices that sign-off simulates. The runner also skipped
       ss_hot and ff_cold.
     - false result
     - The decks are benches of the sign-off configuration with project rows, the DAC
       fed by the bias block, and the note on finger counts and C1 are corrected.
     - strongarm_decide, strongarm_cin, strongarm_offset (8 samples), test_dac_dc,
       test_dac_off, test_dac_enable and fingers at every corner
     - every comparator and DAC row met at every corner: offset 9.4 mV at worst
       (ff_cold), delay 2.4 ns at worst (ss_hot), DAC step -0.5 to +1.0 %; finger ratio
       0.001 % at tt
Revision 3
----------

The plan's revision 3 (a quieter input and the benches that read settled figures) was
read by one reviewer with no part in it, by hand (R17 to R21; R19 and R20 concern the
power-down mode and the received-power monitor, which are not built yet). A read of the
netlists and results of the landed circuit added D1 to D5. The "Now" column gives
figures from the CI run of commit 45a7434 (``.ci/run`` on a clean clone), extracted
core, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Now
   * - R17
     - With the lift off the sink the dark null is 10 to 20 uA, and the start aid, which
       pushed 30 uA into VSINK until the sink carried 0.8 I0, would hold the sink near
       I0 and close the 10 uA eye.
     - blocks eye_10ua, function, test_entry
     - The aid compares six sink units with a quarter of one I_s unit and lets go at
       half of I_s.
     - eye printing dark_aid_10ua_min_v; test_entry at every corner, printing
       null_diff_mv
     - dark_aid_10ua_min_v at VDD through the 10 uA eye; eye_10ua 94.6 % or more; test
       entry passes at every corner, 3.4 mV (ff_cold) to 13.1 mV (ss_hot) short of the
       null at 20 us
   * - R18
     - With identical lifts and no sink on RIN, a part with a negative offset cannot
       null, since an NMOS sink cannot source.
     - blocks loop_residual_mismatch
     - A standing current I_s of 10 uA (one sink unit on VI0) on RIN, matched in the
       main sink, from the L = 8 reference mirrors.
     - loop_residual_mismatch (20 samples, printing sink_ua); loop at 5 uA; vddstep with
       supply_step_core
     - worst of 20 samples 0.59 uA against 1 uA; main sink 11.9 to 17.8 uA at the null
       with 5 uA of light (single 20-sample run); supply_step_core 3.26 mV at worst
       (ss_cold), met
   * - R19
     - The resistive lift is a path that a power-down cannot turn off.
     - blocks the power-down row
     - An NMOS switch at the VSS end of each lift, with the power-down mode.
     - not built yet; the power-down mode is not part of this revision of the design
     - open
   * - R20
     - A received-power monitor copying the sink would read I_s and the null's offset,
       and read high where the sink leaves saturation.
     - blocks the monitor rows
     - Subtract a copy of I_s, cut the offset, let the copy's drain follow V_IN.
     - not built yet; the monitor is not part of this revision of the design
     - open
   * - R21
     - 100 CPU-minutes cannot hold for a CI run with the new benches.
     - blocks the CI budget
     - Budget of 120 CPU-minutes; a table of CPU-minutes a bench in the design notes;
       the light step run in the startup deck's style.
     - ``time bash .ci/run`` on a clean clone; table in the design notes ("CPU cost of a
       CI run")
     - 120.4 CPU-minutes for that run, over the 120 of the budget; after KLU in four more
       decks see the closing figures in the design notes ("CPU cost of a CI run")
   * - D1
     - The loop only slews up: after a fall in mean light from 500 to 5 uA only MN4
       (about 0.4 uA) pulls VSINK down, and OUT stays railed for about 27 us.
     - blocks recovery from a light step
     - A down boost, the mirror image of the up one, sinks 30 uA from VSINK; TEST turns
       it off with the loop amplifier.
     - lightstep bench and project row light_step_recovery at every corner
     - eye 85.1 % (ss_hot) to 94.1 % open 10 us after each step; 83.5 % or more at the
       ten crossings (design notes, "Crossings after revision 3")
   * - D2
     - The eye bench reads the 1 mA eye before the loop has nulled.
     - false result (the specification's runs start at the operating point)
     - The eye bench prints the mean differential over the measured patterns, and the
       eye_settled bench places VSINK at the null before it measures.
     - eye printing mean_diff_1ma_mv; eye_settled with project rows eye_settled_1ma,
       eye_settled_cm_shift and eye_settled_mean_diff at every corner
     - eye bench: mean differential -111 mV at tt over the measured 1 mA patterns;
       settled: eye_1ma 88.9 % or more, cm_shift 12.3 mV at worst (ss_hot), mean
       differential within 0.73 mV
   * - D3
     - testmode_mismatch took the slope, the AC value and the DAC current from three
       receivers with their own mismatch draws.
     - false result
     - One receiver per run: the AC value with TEST low, then the test transient.
     - testmode_corners and testmode_mismatch (20 samples)
     - testmode_corners 0.26 to 2.09 %, testmode_mismatch 4.2 % worst of 20
   * - D4
     - The tester procedure stepped VTH every 0.5 us, far below a tester's settling
       time, and took the go/no-go VTH from OUTP and OUTN, which no tester reaches.
     - blocks production test
     - VTH moves only while TEST is low, every read starts from a fresh null, the levels
       come from a bracket search on the comparators' decisions, and the go/no-go VTH
       sits between the levels they found.
     - tester bench with project rows tester_transimpedance and tester_pass at ff_hot and
       ss_cold, three fixed-seed samples each
     - found slope within 3.9 % of the same receiver's AC value in all six samples,
       PASS at the go/no-go threshold in all six, no contradicting read
   * - D5
     - The slew boost starts from a 20 ns average, which a 15-bit run at 1 mA nearly
       reaches.
     - costs margin
     - A second detector behind a 1 us filter must agree before either boost acts; the
       fast detector still stops it.
     - eye printing slow_up_1ma_max_v and slow_dn_1ma_max_v; eye_run72 and eye_prbs15
       (``make runs``, outside CI) at 300 uA and 1 mA
     - slow_up stays below 10 mV through 72 ones and the PRBS15 runs at every corner
       while the fast detector fires; eye after the run 84.2 % (72 ones, 1 mA, ff_cold)
       or more (``make runs``, single runs)

Revision 4
----------

The plan's revision 4 (a second noise pass, and a test mode referred to its reference)
was read by one reviewer with no part in it, by hand (R22 to R25), and a reading of the
landed design with cases run off the benches' own conditions added E1 to E6 (E6, a
step of the mean light to 1 mA, belongs to the overload change and is not built yet).
E7 and E8 came later, from runs at the high mean light that the datasheet allows.
The "Now" column gives figures from the CI run of commit 0afc076 (``.ci/run`` on a
clean clone), extracted core, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Now
   * - R22
     - The loop's crossover follows the sink's conductance, which the fine path and
       the degenerated units spread over about 40 to 1 from dark to 500 uA, so either
       the 500 uA cutoff passes 1 MHz at ff_cold or the dark loop slows.
     - blocks loop_cutoff
     - The units are driven from VSINK and the fine path from a shifted, filtered copy
       of it; the amplifier's Gm comes from its tail current and a 1 to 2 output
       mirror.
     - loop_cutoff and loop_phase_margin at 5 and 500 uA; loop_cutoff_handover and
       loop_phase_margin_handover at 15, 30 and 60 uA; loop_cutoff_dark; every corner
     - 500 uA cutoff 559 kHz at ff_cold, phase margin 79.0 deg or more; dark cutoff
       8.3 kHz or more (ss_hot); slowest of 20 dark samples at ss_hot 3.5 kHz (single
       loop runs before the merge)
   * - R23
     - A faster dark loop at the same Gm scales the held drift with it.
     - blocks hold_drift
     - Speed from the amplifier's tail current and mirror ratio; the integrator stays
       59 pF.
     - hold_drift at every corner
     - 0.30 % at worst (ff_cold)
   * - R24
     - A faster low-light loop brings back its bump in the transimpedance.
     - blocks peaking
     - Both peaking rows held.
     - peaking and peaking_ss_cold_high_supply
     - 0.44 dB at worst, also at ss_cold with 1.98 V
   * - R25
     - Kickback on VTH is too small to explain the contradicting tester reads.
     - false cause
     - A repeatability bench found the cause in the tester deck's time step at the
       strobe; breakpoints every 50 ps over each strobe's first 4 ns.
     - tester_repeat with rows tester_repeat_reads, tester_repeat_straddle and
       tester_repeat_levels (ss_cold, 18 uA); tester rows at 18, 20 and 22 uA
     - no contradicting read in 32, scatter 0.011 mV (18 contradictions without the
       breakpoints, single run); the circuit did not change
   * - E1
     - The noise bench ran at 5 uA only, unstated; at 500 uA the input noise was 259 nA
       at ff_hot.
     - costs margin
     - Fine path and degenerated units; the bench's title and rows state the light.
     - input_noise_quiet (5 uA, 90 nA) and input_noise_bright (500 uA, 200 nA), every
       corner
     - 5 uA: 76.1 nA at tt, 90.5 nA at ff_hot, which stays open; 500 uA: 148.6 nA at
       tt, 174.2 nA at ff_hot
   * - E2
     - OUTP - OUTN was 8.2 mV off 10 ns after a supply step at ss_hot.
     - costs margin
     - One C_REF unit of eight tied to VDD.
     - supply_step_slicer at every corner
     - 0.15 to 1.95 mV
   * - E3
     - The dark loop had not nulled at the tester's 20 us, and the tester bench always
       started at the null.
     - false result
     - The procedure waits 250 us from a dark power-up, five time constants of the
       slowest dark part at ss_hot.
     - tester_power_up (ss_hot)
     - passes; 0.02 mV from the null when TEST first rises (nominal part)
   * - E4
     - The dark aid let go at 5 uA, about one sigma below the lowest dark null, with no
       hysteresis.
     - costs margin
     - The aid compares a fine unit with I_s/6 and has hysteresis (on below a third
       of I_s, off above two thirds).
     - dark_aid_off (20 samples, ss_hot)
     - off in all 20; nulls 6.3 to 13.4 uA (single run before the merge)
   * - E5
     - The test DAC's LSB follows IREF, so the test-mode error read 12.3 % at ff_hot
       with IREF at 22 uA.
     - blocks production test
     - The procedure takes the LSB as IREF/2 from the current that the tester forces.
     - testmode_iref (tt, ff_hot) and the tester rows at 18 and 22 uA
     - testmode 2.27 % at worst; tester 2.28 % at worst, every read consistent
   * - E6
     - A step of the mean light from 5 uA to 1 mA drives IN above the supply while the
       loop slews.
     - blocks the overload mode
     - Belongs to the overload change.
     - not built yet
     - open
   * - E7
     - At 500 uA the loop's bump lifted the transimpedance 2.36 dB (ss_cold, 1.98 V);
       the ac bench ran at 5 uA only.
     - blocks peaking
     - The loop amplifier's Gm halves once the units take over.
     - peaking_light, peaking_light_crossings
     - 1.17 dB at worst (CI run of commit d7437c2)
   * - E8
     - Documents claimed settling within 10 us after any light step; after a fall to
       5 uA the outputs stay over 5 mV off.
     - false claim
     - Claim narrowed; peaking rows name their light.
     - lightstep
     - -4.2 to -11.5 mV 10 us after the fall (CI run of commit d7437c2)
