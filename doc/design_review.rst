Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
had the requirements and the plan alone. They worked cases through it by hand, and each
finding below was fixed in the plan before the circuits were drawn. A second set of cases
came later from another reading of the plan, also without simulation (O1 and O2).
The test-mode scheme and the offset loop then changed from the plan, and a reviewer
with no part in the change tried to break it, with small simulations of their own
(C1 to C6). The
"Now" column gives figures from the CI run of commit b53471a (``.ci/run`` on a clean
clone), on the schematic netlists; the loop bench's figures there were lost to a
probe-name error, so those come from single runs at the corner named
(``signoff sim``).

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
     - residual under 0.1 uA at tt, ss_cold and ff_hot, 5 and 500 uA (single runs); eye_10ua 98.5 % or more at every corner
   * - R2
     - Post-amplifier tails budgeted at 150 mV starve at ss_cold, and a 1 mA "1" lifts the
       common mode.
     - blocks thd, cm_shift
     - OUT and ROUT lifted by I0 R_f (I0 = 180 uA), wide low-Vt pair, wide tails.
     - eye printing tail_a_min_v and tail_b_min_v; thd
     - lit-side tail falls to 0.043 V (ss_cold) to 0.093 V (ff_hot); THD -28.3 dBc and cm_shift 64 mV at ss_hot, listed
   * - R3
     - Test codes 0 to 150 uA drive the chain one way, so even-order error enters the slope.
     - blocks testmode rows
     - In test mode the loop's null is frozen and a 75 uA sink is switched into IN, so the
       codes sit at -75, -25, +25, +75 uA about the null. (The plan held the sink at
       I0 + 75 uA, which lost the null under mismatch; see the design notes.)
     - testmode printing zt_test_ohm and fit_residual_mv; thd printing hd2_dbc and hd3_dbc
     - fit residual 0.7 to 8.8 mV; HD2 -28.6 dBc and HD3 -41 dBc at ss_hot
   * - R4
     - Reading OUTP alone assumes a fixed common mode.
     - blocks testmode_corners
     - Two comparators, the slope of OUTP - OUTN is the figure.
     - testmode printing zt_outp_twice_ohm and the tail voltages at codes 0 and 15
     - twice the OUTP slope reads 3902 against 3624 ohm (ss_cold) and 2997 against 2826 ohm (ff_hot)
   * - R5
     - The DAC unit's V_SD moves from 0.68 to 1.30 V over corners, moving the LSB.
     - costs margin
     - Cascoded unit sources and a cascoded reference.
     - testmode printing dac_full_scale_ua
     - DAC full scale 147 to 154 uA over 20 mismatch samples
   * - R6
     - No fixed VTH passes the whole bench at every corner.
     - blocks function_corners
     - VTH at the output common mode of the operating point at the bench's own corner.
     - whole at every corner, printing vth_set
     - function_corners met at all five corners; VTH 0.81 V (ss_hot) to 1.36 V (ff_cold)
   * - R7
     - A 1 mA run that follows a 10 uA run starts 500 uA away from its operating point.
     - false results
     - Each amplitude has its own receiver in the eye deck, started from its own mean;
       the last two patterns are measured.
     - eye printing cm_1ma_pattern1_v and cm_1ma_pattern2_v
     - 1 mA common mode equal in both patterns within 0.3 mV at every corner
   * - R8
     - The replica without input capacitance has more peaking than the main loop, and its
       noise was left out of the budget.
     - costs margin
     - 250 fF MIM dummy at RIN, probe at ROUT and RFB, RC low-pass before the post-amplifier.
     - tia_loop printing pm_main_deg and pm_replica_deg; noise
     - main 76.5 deg, replica 92.4 deg at ff_cold (worst)
   * - R9
     - In 1 mA zeros at ss_cold IN falls to about 0.22 V and the sink leaves saturation.
     - costs margin
     - Wide sink (60 um, 12 fingers) with 150 ohm degeneration.
     - eye printing in_1ma_min_v
     - IN falls to 0.13 V at ss_cold in 1 mA zeros; eye_1ma 76.6 % or more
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
     - loop amplifier output 0.69 V (ff_hot, 5 uA) to 0.96 V (ss_cold, 500 uA), single runs
   * - O2
     - The integrator nulls its own offset, which then sits at the slicing point; no run
       with mismatch covered the loop.
     - blocks eye_10ua in production
     - A weak-inversion pair of 128 um2 and long low-gm PMOS mirror units.
     - project row loop_residual_mismatch, 20 samples at 5 uA, at most 1 uA
     - worst of 20 samples 1.08 uA in the CI run of commit d681200, after the sinks were rebuilt from units (0.94 uA before); listed in signoff/pending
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
     - test-mode error 1.5 to 5.7 % over corners, 8.3 % worst of 20 mismatch samples;
       finger ratio within 0.002 % at tt, 7.6 % off at ss_cold (``signoff sim``), listed
   * - C2
     - The "75 uA" test sink carries 99 to 118 uA, so the codes are not centred on the null.
     - costs margin
     - As C1, the test sink is fifteen units of the reference's unit.
     - testmode printing y0, y5, y10, y15 and fit_residual_mv
     - codes read -0.25 to -0.20 V at code 0 and +0.23 to +0.29 V at code 15
   * - C3
     - With TEST held, OUTP - OUTN at a fixed code wanders by up to 24 mV over 300 us at
       ff_hot, about 4 % of the code span, which a long VTH sweep would put in the slope.
     - costs margin, not proven to block
     - None yet. The slow node is not found.
     - not covered; listed in signoff/pending
     - open
   * - C4
     - TEST raised before the loop has nulled (it needs 90 to 120 us from power-up)
       freezes the sink far from the null, and PASS reads 0.
     - blocks function in production if allowed
     - The tester procedure holds TEST low for 200 us, dark, before the test.
     - datasheet procedure; no bench raises TEST early yet
     - open, listed
   * - C5
     - The DAC was still settling 2 us after TEST at ss_cold.
     - costs margin
     - The DAC reviewed here had 10 pF on its cascode bias. The DAC now in the design has
       no such capacitor and reaches 99 % of full scale 200 ns after TEST in its own
       check deck; the benches wait 2 us.
     - testmode, whole
     - testmode rows met; whole circuit passes at every corner
   * - C6
     - The whole-circuit run keeps 5 uA of light through TEST instead of testing dark.
     - minor, coverage
     - None yet. A dark whole run needs a re-null time of about 100 us.
     - not covered; listed in signoff/pending
     - open
   * - R12
     - A shared tail leaves the off-side tail I_T R_deg below the on side's source at
       full steer, as split tails do, and 2.4 mA in R_D of 0.45 to 0.51 kOhm pushes the
       on-side device into triode.
     - blocks cm_shift
     - Shared tail struck. R_D and R_deg sized together at 1.62 V with resistors high
       (300 and 250 Ohm at tt, gain near 1.9).
     - eye at every corner printing tail_a_min_v and cm_shift_mv; steer (DC sweep of
       OUT over the 1 mA PRBS range) at ss_hot, by hand
     - NOW_R12
   * - R13
     - Degenerating or lengthening the tail sinks needs headroom that full steer does
       not have.
     - costs margin
     - Tail noise cut through the smaller R_deg.
     - noise breakdown at tt and ff_hot in the design notes ("Noise after revision 2")
     - NOW_R13
   * - R14
     - The PMOS sources' bias line multiplies its reference's noise by the mirror
       ratio squared, and sharing VBP does not cancel it.
     - costs margin
     - VBP filtered inside tia_core by 200 kOhm and 2 pF to VDD (0.4 MHz).
     - noise breakdown naming the PMOS sources and the VBP line; vddstep with the
       project row supply_step_core
     - NOW_R14
   * - R15
     - The loop amplifier's own offset sits at the slicing point, so the same seed
       still misses loop_residual_mismatch.
     - blocks loop_residual_mismatch
     - Loop amplifier pair and mirrors sized for about 1 mV of input offset sigma.
     - loop_residual_mismatch, 20 fixed-seed samples
     - NOW_R15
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
     - single ``signoff sim`` runs at the five corners: 5 mV missed at ff_cold with 1.4 V
       inputs (7.9 mV of kickback offset), offset 17.1 mV worst at ff_cold, DAC step
       +2.13 % at ff_hot, finger ratio 7.6 % off at ss_cold; all four listed, the other
       rows met
