Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and the
fix. Figures are from single-bench runs at the typical corner (``signoff sim
signoff/soatia.toml BENCH --corner tt``) unless the entry names another corner.

Input stage in triode
---------------------

With a regular-Vt M1 the TIA input rested at 0.81 V, and a 1.1 V cascode gate left M1
with 0.23 V across it, in triode. M1 is now low-Vt (IN near 0.72 V at tt), and VCAS
comes from 20 uA through 28 kohm above one cascode finger, so M1 keeps about 0.33 V at
tt and 0.30 V at ss_cold.

Post-amplifier tails starved
----------------------------

A 40 um pair at 1.7 mA needed 0.75 V of gate drive, which put its tail sinks at
0.18 to 0.20 V at rest. The pair became 240 um of low-Vt device, the tails 180 um, and
I0 was raised from 120 to 180 uA so that OUT and ROUT sit 0.4 V above the input. At
1 mA PRBS the tail under the "1" side still fell to 0.04 V and the output common mode
rose 64 mV (cm_shift row, 50 mV). After the change it falls to 0.06 V and the shift
is 43 mV at tt.

Headroom at 1.62 V
------------------

Three rows missed at the low-supply corners in the first build. At 1.62 V the TIA load
resistor had about 0.47 V across it once OUT sat at V_GS(M1) + I0 R_f, so M1 ran at
about 0.9 mA and its current swung by nearly half at 150 uA peak-to-peak. The chain
gave -28.3 dBc of THD at ss_hot, with HD2 -28.6 dBc. In 1 mA ones the post-amplifier
tail under the lit side fell to 0.04 V, and the output common mode moved 64 mV at
ss_hot against 50 mV. Moving I0 traded one for the other (-29.5 dBc at 165 uA,
-25.9 dBc at 195 uA).

Revision 2 mends both at their cause. A PMOS source (MP, 96 um at L = 0.25 um) stands
beside R_L in main and replica and carries about 1 mA from VBP, a 24:1 copy of a 50 uA
diode in the bias block. VBP reaches the gates through 200 kohm and 2 pF inside
tia_core, so the diode's noise is cut above 0.4 MHz and a supply step moves the gates
with VDD. R_L became two 250 ohm segments, since it now carries only part of M1's
current. M1 then runs at about 2.3 mA at tt, and the TIA alone gives -38 dBc of HD2 at
ss_hot. The first try kept the post-amplifier as it was and read -24.9 dBc at ss_hot,
with HD3 at -32 dBc, because the lift of OUT by the larger V_GS pushed the on-side pair
device into triode. The post-amplifier loads and degeneration were then sized from the
two full-steer conditions at 1.62 V (R_D 300 ohm and R_deg 250 ohm at tt, gain near
1.9). In the CI run of commit d715c16 THD reads -46.9 dBc at tt and -36.7 dBc at
worst (ss_hot), and cm_shift 0.9 mV at tt and 8.4 mV at worst (ss_hot).

The outputs now rest 0.33 to 0.41 V below the supply, which moved the comparators'
input range up (see "Comparator kickback at the top of the range"). M2 grew from 60
to 90 um, so that M1 keeps 0.27 V at ff_hot, where it had fallen to 0.22 V with the
larger current.

Noise after revision 2
----------------------

The first build read 237 nA at tt and 271 nA at ff_hot, and the largest part was the
lift current in the sink, not R_f. Three changes of revision 2 cut it: R_f grew from
2.26 to 3.0 kohm (two 1.5 kohm segments), which let I0 fall from 180 to 120 uA for the
same lift, VI0 now reaches the fixed sink through 100 kohm and 4 pF, and the smaller
R_deg of the post-amplifier refers less of its tails' noise to the input. The noise
bench lists every device's integrated part in ``noise_devices.txt`` in its run
folder. Grouped by block and summed in power, input-referred over 1 to 500 MHz, from
the CI run of commit d715c16 (extracted core):

=================================  ==========  ==========
Source                              tt (nA)    ff_hot (nA)
=================================  ==========  ==========
Offset-loop sink at IN (MOS)            142         157
Its degeneration resistors               57          56
TIA core resistors (mostly R_f)          53          61
Post-amplifier tails                     38          41
Fixed sink at RIN                        24          29
VI0 line                                 21          26
Main and replica M1                      20          22
R_deg                                    19          23
VCAS line                                16          26
PMOS load sources                        10          12
VBP line (MPB, MNB)                     < 1         < 1
Total                                   175         195
=================================  ==========  ==========

ff_hot is the worst corner (153 nA at ss_cold, 167 nA at ff_cold, 179 nA at ss_hot).
The sink still dominates. It carries I0 plus the mean light and must stay saturated
at 0.2 V while IN falls in 1 mA zeros, which bounds its degeneration. The PMOS load
sources and their VBP line stay under a tenth of R_f's noise power, as revision 2
budgeted. The native cascode of the DAC mirror, off in data mode, shows ``nan`` in its
own entry at tt. With a low-Vt cascode in its place the total read 173.07 nA against
173.11 nA (single runs before the VI0 filter change), so the figure does not depend
on it.

Offset-loop amplifier out of headroom
-------------------------------------

The first loop amplifier had a regular-Vt pair at W/L = 1/20 and a tail diode of the
same shape. The diode needed 1.03 V, the tail sat in triode at 0.03 V at ss_cold, and
the loop gain collapsed. The pair is now low-Vt in weak inversion, the tail a
2 um / 4 um copy of its diode. Long regular-Vt PMOS loads then squeezed the pair to
0.09 V of drain-source voltage, so the loads are low-Vt too, which leaves it 0.35 V.

Offset-loop peaking
-------------------

With a 3.2 pF integrator the loop crossed over at about 1 MHz, where the filter pole
and the two mirror poles cost 45 degrees, and the transimpedance showed 3.5 to 6.5 dB
of peaking near 2 MHz. The integrator grew to 39 pF in sixteen repeated MIM units. A
series resistor for a lead zero was tried and dropped, because above the zero the loop
gain flattens at Gm R K, about 0.5, and the mirror poles then turn it towards -1.
With 39 pF the bump was still 1.59 dB at ff_cold and 1.63 dB at ss_cold with 1.98 V,
so the integrator grew again to 59 pF in 24 units. The bump is now 1.05 dB at tt and
1.2 dB at ff_cold and at ss_cold with 1.98 V.

Loop residual under mismatch
----------------------------

The integrator nulls its own input offset, so that offset stays at the slicing point.
In a 20-sample run at 5 uA the residual had a sigma of 1.1 uA against the budgeted
1 uA, with 9 samples outside. Most of it came from short PMOS mirror units whose gm was
close to the pair's. The pair became 16 um / 8 um in weak inversion and each PMOS unit
1 um / 16 um in strong inversion, so a mirror error reaches the input at a fifth of its
threshold mismatch. The worst of 20 samples is now 0.93 uA, and the row
loop_residual_mismatch holds it to 1 uA.

Supply step moves I0
--------------------

The supply-step testbench (``vddstep``) raises VDD by 50 mV in 1 ns in data mode at
5 uA and holds OUT - ROUT to 5 mV, to show that main and replica, which share VBP and
VDD, move alike (design review R14). They do in the first 100 ns, within 0.4 mV at
ss_cold. After that ROUT drifts, because the replica's fixed sink follows VI0 while the
main sink holds on the 59 pF integrator until the loop catches up. The step lifts vp,
the PMOS master node, by only 44 of the 50 mV, and moves the I0 reference by about
1.5 %, so VI0 creeps up through its filter and OUT - ROUT reaches 6.4 mV at ss_cold
after 500 ns (``signoff sim signoff/soatia.toml vddstep --corner ss_cold``, then with a
600 ns run). Three attempts were made:

1. PMOS mirror units of the bias block at L = 4 instead of 2, same W/L: 10.1 mV.
2. A PMOS cascode on the I0 mirror with its gate 1.2 V below VDD: 9.2 mV.
3. The NMOS mirrors from IREF (reference diode, PMOS master feed, test sink, DAC bias
   and VBP feed) at L = 8 instead of 2, same W/L: 4.96 mV after 500 ns.

The third is kept, since it also brings the DAC step to -0.5 to +1.0 % over the
corners. A 500 ns window did not cover the whole excursion, so the testbench now
runs 4 us, and it reads 5.45 mV at ss_cold, 3.3 mV at ss_hot, 3.0 mV at ff_cold,
1.5 mV at tt and 0.9 mV at ff_hot. The row supply_step_core stays listed. A cascoded
I0 reference that holds at 1.62 V, or a replica sink held like the main one, would be
the next step.

Operating point fell back to a transient
----------------------------------------

In the test-mode bench, with five receivers in one deck, Newton's operating point
failed and ngspice fell back to a transient one. The result had the loop railed,
with VSINK at 0.30 V and OUTP - OUTN at +0.44 V, so the AC transimpedance read 40 %
high. The integrator node and the disconnected amplifier output have almost no DC
path. A 1 Tohm shunt on every node (``rshunt``) lets the operating point converge and
leaks under 1 pA at VSINK, against an amplifier Gm of 5 uS.

Start-up slew boost
-------------------

From power-up the integrator must take VSINK from 0 to about 0.96 V for 500 uA of
mean light, and the loop amplifier can drive at most a quarter of its 2.5 uA tail into
59 pF. Without help the outputs settled after 93 us at tt and 121 us at ss_cold. In a
weak-inversion pair the slew current and Gm are tied together, so the fix has to be a
separate path that only works far from balance.

The boost is a small comparator beside the loop amplifier. A divider of 50 kohm
segments (RBP1 and RBP2, RBM1 and RBM2, RBN1 and RBN2) takes one third of OUTP - OUTN,
and two 0.6 pF capacitors filter it at about 20 ns. A weak-inversion pair (MBD1, MBD2)
compares the two sides, and the node boost_on rises when the current on the OUTP side
is more than 12 times the one on the OUTN side (MBU against MBK1 and MBK2). boost_on
then opens MBS, and MBP pushes about 30 uA into VSINK. While the boost runs, MBKS
drops MBK2, so the ratio falls to 1.5 and the boost lets go close to balance. This
hysteresis matters because the boost must start only well above the steady 1 mA eye
and stop close to balance. TEST turns off the detector tail and the boost reference
through the same switch as the loop amplifier (ts), and MBTS holds boost_on at VSS.

A second path brings the dark start in. MDC, a copy of one sink unit on VSINK, is
compared with MDR, the same unit on VI0, through a 4:5 PMOS mirror. While VSINK sits
below the dark null, MDC carries less than four fifths of the fixed sink's unit current,
so dark_on_b falls and MDS opens the same 30 uA into VSINK. Above that point the path
is off, whatever the light, because the sink then carries at least I0. TEST holds it
off through MDT.

In the CI run of commit d715c16, boost_on stays below 0.025 V through the 1 mA eye
at every corner (boost_on_1ma_max_v) and dark_on_b stays at VDD through the 10 uA eye
(dark_aid_10ua_min_v). Start-up with 500 uA settles after 6.5 us at tt, 7.3 us at
ss_cold, 7.4 us at ss_hot, 5.5 us at ff_cold and 6.2 us at ff_hot, against the 10 us
row. The 5 us budget of the architecture is missed by up to 2.4 us. The boost lets go
2.3 to 3.6 us after the supply starts, and the rest is the small-signal loop pulling in
the undershoot that follows. Dark, with 5 uA, the outputs settled after 6.9 us at
ss_cold, 12.4 us at ss_hot and 8.1 us at ff_hot in single runs before the last loop
and bias changes (``signoff sim ... startup --at iavg=5e-6``), with no wrong-sign
state, and the test entry at 20 us passes at every corner in the CI run.

The start-up testbench now runs 30 us instead of 250 us. Its post script still refuses a
differential that does not end within its band of zero, since the first settling
measure took a flat, railed output as settled.

Boost threshold out of reach at the slow corners
------------------------------------------------

A native pair with a square-law threshold near 0.7 V was tried first, but the kit bins
the native device only up to L = 0.9 um, which cannot be made weak enough. With the
divider, the first detector had regular-Vt PMOS loads. At ss_cold and 1.62 V they left
the pair's drains at 0.33 V, the pair went into triode, and the start rose to 1.03 V at
ss_cold, so close to the 1.12 V of a saturated output that the boost never started at
ss_cold or ss_hot. Low-Vt loads (MBL1, MBL2, MBU, MBC) keep the drains above 0.7 V.

Overshoot after the boost lets go
---------------------------------

When the boost stops, VSINK keeps rising for another 0.3 us or so. During the boost the
loop amplifier is fully steered, its NMOS mirror node m and the diode d2 collapse, and
they take that long to recover. The differential then undershoots by 55 mV at ss_hot
and 104 mV at ss_cold, and the small-signal loop pulls it back with a time constant
near 0.5 us. Before the pair was resized, a release near 0.25 V (ratio 2) gave 4.9 us
at ss_hot with 500 uA but left the dark start at ss_hot at 9.9 us, because the loop at
5 uA is slower. The release near 0.15 V (ratio 1.5) was kept, since the test entry at
20 us depends on the dark case.

Loop residual under mismatch, second round
-------------------------------------------

The residual came back to 1.08 uA (sample 12 of 20) once the sinks were rebuilt. The
kit's threshold mismatch is 10.9 mV um for the low-Vt PMOS, twice that of the low-Vt
NMOS pair, so the single 16 um2 output units MP3 and MP4 carry most of it. With
``signoff sim signoff/soatia.toml loop --corner tt --samples 20 --at iavg=5e-6``:

.. list-table::
   :header-rows: 1

   * - Loop amplifier
     - Worst of 20
     - Sigma
     - Loop bump, ss_cold at 1.98 V
   * - pair 16/8, mirrors as before
     - 1.09 uA
     - 0.42 uA
     - 1.20 dB
   * - pair 32/8
     - 0.90 uA
     - 0.35 uA
     - 1.37 dB
   * - pair 32/16
     - 0.90 uA
     - 0.36 uA
     - 1.56 dB
   * - pair 32/16, mirrors at L = 20 with twice the units
     - 0.69 uA
     - 0.29 uA
     - 2.05 dB

The larger mirrors reach the 1 mV sigma of the plan, but they move the mirror poles
down, the phase margin at ff_cold and 500 uA falls from 77 to 68 degrees, and the bump
of the transimpedance at ss_cold and 1.98 V (``signoff sim signoff/soatia.toml ac
--corner ss_cold --at vdd=1.98``) passes the 1.5 dB peaking row. The pair alone grew
to 32/8, and RFP and RFN shrank to 25 kohm to keep the filter pole. The residual is
0.90 uA at worst against the 1 uA row, a sigma of about 1.3 mV at the input rather
than 1 mV. The bump at tt grows from 1.05 to 1.21 dB with the larger pair
(``signoff sim signoff/soatia.toml ac --corner tt``).

The larger gate also loads the outputs. At 10 MHz the filter branch (25 kohm and about
1.65 pF) takes about 1.7 % of the post-amplifier's output current, against 0.85 % before,
so the AC transimpedance at tt reads 3148 instead of 3186 ohm and the test-mode error
rises from 3.9 to 4.6 % (``signoff sim signoff/soatia.toml testmode --corner tt
--samples 0``). In the 20-sample mismatch run at tt the worst sample reads 9.6 % against
the 10 % row. Keeping RFP at 50 kohm gives 3.8 % back, but the loop bump at ss_cold and
1.98 V then reads 1.51 dB.

Loop amplifier squeezed by the higher output level
--------------------------------------------------

The post-amplifier change of revision 2 raised the output common mode to 0.33 to
0.41 V below the supply, and the loop amplifier, sized for the old level, lost its
headroom. At ss_cold its low-Vt pair sat at 15 mV of V_DS (d1 at 0.60 V, tail at
0.58 V), the loop gain fell, and the residual at 500 uA read 1.0 uA without mismatch
(``signoff sim signoff/soatia.toml loop --corner ss_cold --samples 0``). The pair and
the boost detector's pair are now regular-Vt devices of the same size, whose larger
V_GS puts their tail 0.2 V lower. The pair then kept 88 mV at ss_cold and 0.17 V at tt,
and the residual at 500 uA fell to 0.07 uA at ss_cold (single runs). The higher loop
gain raised the loop's bump at ss_cold and 1.98 V to 1.43 dB against the 1.5 dB
peaking row.

The higher common mode also lowered the differential that the outputs reach before the
loop has nulled, to about 0.45 V at ss_hot, so the boost detector, which started at
0.68 to 0.92 V with its 1/7 divider, no longer started at the slow corners. Start-up
read 11.5 us at ss_cold and 12.5 us at ss_hot, and the dark test entry failed at tt,
ss_cold and ss_hot. With a 1/3 divider the boost starts again, but a 150 ns filter,
tried so that PRBS runs would average out, let the boost run on and drove the
differential to -0.55 V at ss_hot, which the slew-limited loop then needed 4 us to
recover. The filter is back at 20 ns.

Two slow parts were left. The VI0 filter of revision 2 (300 kohm and 4 pF, 1.2 us)
held I0, and with it ROUT, moving for several microseconds after the supply came up,
so the differential crept back by 130 mV after the boost had let go. At 100 kohm
(0.4 us) start-up is 5.5 to 7.3 us and the noise at tt moves from 173.1 to 174.0 nA.
At ff_hot the dark differential reached only 0.37 V, below the detector's start, and
the test entry failed with 371 mV left at 20 us. The detector's start follows U_T, so
no divider served both the cold corners, where the 1 mA eye's filtered differential
reaches 0.27 V, and the hot ones. The dark start aid (see "Start-up slew boost")
compares VSINK with VI0 instead and does not depend on the output's range. With it
the test entry passes at every corner.

The crossings run outside CI then found the same squeeze at slow transistors with
low resistors, where R_D is smallest and the outputs sit only 0.29 V below the supply.
At ss with low R and -40 C the loop amplifier lost its gain again (0.60 uA of residual
at 500 uA without mismatch, cutoff 27 kHz), and start-up took 19.3 us against the 10 us
row. The PMOS mirror units doubled in width at the same length (MP1 and MP2 to eight
1 um fingers, MP3 and MP4 to two), which lowers their V_SG by about 0.1 V. Start-up
there came back to 5.6 us, but the lower mirror pole raised the loop bump at ss_cold
and 1.98 V to 1.51 dB. The amplifier's tail then went from L = 4 to L = 6 (2.5 to about
1.7 uA, a third less Gm), which brings the bump to 1.33 dB there and 1.40 dB at fast
transistors with high R at -40 C, and costs up to 0.8 us of start-up (7.4 us at
ss_cold, 8.0 us at ss_hot). In the CI run of commit d715c16 the worst of 20 mismatch
samples at tt and 5 uA is 0.71 uA, the residual without mismatch is 0.10 uA or less at
every corner with 5 and 500 uA, the cutoff is 51 to 171 kHz and the loop's phase
margin 73.6 to 84.3 degrees over the corners.

Held null drifts with the test code
-----------------------------------

With TEST high the tail switch MTS is off, but at 85 C it still leaks into the pair. The
test code steers that current to one side, and the mirrors copy it onto VSINK. In the
hold testbench at ff_hot, with the boost in place and no clamps, OUTP - OUTN moved
12.3 mV over 300 us at code 0 and 2.4 mV at code 15. The 1 Tohm convergence shunt is
not the cause, since it moves VSINK by only 4 uV in that time. TEST now pulls d1 and d2
to VDD (MCL1, MCL2) and m to VSS (MCLM), so MP3, MP4 and MN4 sit at zero gate drive
and the pair's leakage goes to the supply. The drift is then the same at both codes,
2.0 mV at ff_hot (0.47 % of the code span) and under 0.21 mV at the other corners
(``signoff sim signoff/soatia.toml hold --corner CORNER``). With the later loop and
bias changes the CI run of commit d715c16 reads 3.5 mV at ff_hot (0.73 % of the span)
and 0.18 % or less elsewhere. The 24 mV seen earlier at
ff_hot was not reproduced in this testbench, where the design before this change read
2.5 mV at code 0.

Test entry testbench would not start
------------------------------------

The first test entry testbench started the tester clock after the reset had been
released, to keep the dark power-up cheap. The co-simulated sequencer then never left
its unknown state and DONE stayed low. The clock now runs from 10 ns, through the reset,
as in the whole-circuit testbench.
With that, the sequence passes at every corner (``signoff sim signoff/soatia.toml
test_entry --corner CORNER``), and OUTP - OUTN just before TEST reads within 0.04 mV of
zero, so the loop has nulled well before the tester's 20 us.

Bias references off by the finger width
---------------------------------------

The first DAC's reference took 6.5 uA where 10 uA was meant, and the hold current came out
57 uA above I0 instead of 75. The DAC bias was a 2 um device copying a 4 um diode, and
the narrow-width effect moved its threshold. The sink references copied the sink's
150 ohm degeneration with one longer resistor, whose end resistance spoiled the 6:1
ratio. The reference diode is now two 2 um fingers with the DAC bias as one of them,
and each sink's degeneration is six of the reference's 900 ohm segments in parallel.
I0 is then 175 uA against 180 designed.

Comparator input range
----------------------

The comparators see OUTP, OUTN and VTH from about 0.55 V at ss_cold to 1.4 V at
ff_hot. A regular or low-Vt NMOS pair is dead at 0.55 V at ss_cold. A native pair works
there, but at high common mode it sits in triode under the latch, so it gave almost no
gain, mismatch offsets past 32 mV and 5 to 9 mV of kickback through the post-amplifier's
600 ohm. The StrongARM now has two NMOS pairs on the same drains, a cascoded native
pair for low inputs and a low-Vt pair for high ones, and a small inverter on INN,
powered only while CLK is high, turns the native path off above about 1 V. It still
draws no static current. The worst offset in an 8-instance mismatch run, kickback
included, is 10.6 mV at ss_cold against the 30 mV decision margin.

DAC leakage and start-up
------------------------

With TEST low, leakage of the DAC's low-Vt sources reached 29 nA into IN at ff_hot,
until fifteen small clamps held each unit's inner node at VSS. In a transient the
cascode bias could stay off after TEST rose, although the DC operating point looked
right, so a 1 uA trickle device on VBPC, gated by TEST, now starts it. The full scale
reaches 99 % about 200 ns after TEST.

Crossings of the ranges
-----------------------

The corners pair slow transistors with high resistors and capacitors at 1.62 V, and
fast ones with low at 1.98 V. The ranges of the specification allow more, so each
block's shortest benches ran once, outside CI, at ten more corners: slow transistors
with low R and C and fast ones with high (each at -40 and 85 C), fast and hot at
1.62 V, slow and cold at 1.98 V, and typical transistors at each supply end with each
temperature end. They were defined in a scratch configuration that includes
``signoff/soatia.toml`` and run as ``signoff sim CONFIG BENCH --corner CORNER
--samples 0`` for ac, tia_loop, thd, loop (5 and 500 uA), startup, test_entry,
testmode, hold, test_dac_dc, strongarm_decide and supply, 110 runs on the final
design.

The first round found start-up at 19.3 us with slow transistors, low R and -40 C, where
the loop amplifier ran out of headroom (see "Loop amplifier squeezed by the higher
output level"). After that fix every row held at all ten corners. The closest figures
were peaking 1.41 dB (fast, high R, -40 C), the loop bump that peaking_ss_cold_high_supply
keeps as a row at ss_cold and 1.98 V, hold drift 0.69 % and THD -41.5 dBc (fast and hot
at 1.62 V), start-up 7.1 us (typical, 1.62 V, 85 C), TIA loop margin 66 deg (slow and cold
at 1.98 V), transimpedance 69.6 dBOhm (slow, low R, 85 C), DAC step -0.5 to +1.1 %, the
comparators without a wrong read and at most 2.4 ns of delay, and 8.4 mA of supply
current (typical, 1.98 V, -40 C).

The earlier supply crossings found the loop bump at ss_cold and 1.98 V at 1.63 dB, and
it has been the row peaking_ss_cold_high_supply since. It reads 1.34 dB there now.

Test mode lost its centre
-------------------------

As planned, TEST switched the sink's gate from the integrator to a hold bias for
I0 + 75 uA. Two faults followed. The hold bias had to move the 39 pF integrator before
the codes were steady, and at ss_cold and ss_hot the whole-circuit run read OUTP above
VTH at code 5, so PASS stayed low. With mismatch, the hold reference and the replica no
longer agreed on the rest point, nothing nulled the difference, and the test-mode
transimpedance missed by up to 16 % in 20 samples. Now the loop nulls first, with TEST
low and no light, and TEST switches the loop amplifier's tail off, so the integrator
holds that null. A separate 75 uA sink, fifteen fingers of the reference diode's
finger, is switched into IN by TEST. The codes then sit at -75, -25, +25 and +75 uA
about the true zero-differential point, and the worst of 20 mismatch samples reads 5.1 %.

Fingers ratio at the typical corner only
----------------------------------------

A review of the test-mode change found the test-mode transimpedance 28 % high at
every corner, and the check decks of the time seemed to show that a device's current
does not scale with its finger count (one 1 um finger 6.5 uA, four 20.0, fifteen 111).
Those decks ran plain ngspice without the kit's ``set ngbehavior=hsa``, which sign-off
sets, so a multi-finger device was binned by its total width and was not the device
that sign-off simulates. The 12.8 uA DAC bias and the 99 to 118 uA test sink rest on
those plain runs. The check decks are now benches of the sign-off configuration.

Under sign-off's setup the finger bench compares each shape with as many single-finger
copies (``signoff sim signoff/soatia.toml fingers --corner tt``):

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Multi-finger
     - Single fingers
   * - nfet_01v8, L = 2, W = 4, nf = 4
     - 0.7 V
     - 4.889 uA
     - 4 x 1.222 uA
   * - nfet_01v8, L = 2, W = 15, nf = 15
     - 0.7 V
     - 18.33 uA
     - 15 x 1.222 uA
   * - nfet_01v8_lvt, L = 0.15, W = 100, nf = 20
     - 0.6 V
     - 904.4 uA
     - 20 x 45.22 uA

At tt the ratios are 1 within 0.002 %. At the process corners they are not, because
the kit's continuous models scale each corner's threshold shift by the device's total
width (``delvto`` carries a factor 0.035 x 7/w + 0.965), so a multi-finger device moves
less than its fingers do. The same bench reads ratios of 1.061 to 1.076 at ss_cold,
1.036 to 1.044 at ss_hot, 0.940 to 0.959 at ff_cold and 0.963 to 0.974 at ff_hot. The
error falls with overdrive, to 1.2 to 1.4 % with 1.2 V on the L = 2 gates at ss_cold and
ff_cold. The project row finger_ratio keeps these figures and is listed in
signoff/pending.

The ratioed mirrors of the bias block, the sinks and their references stay built from
repeated single-finger instances, which ratio at every corner. The test-mode error is
3.9 % at tt, 1.5 % at ss_cold and 5.7 % at ff_hot in single runs. The post-amplifier
tails still copy a 3 um diode with 5 um fingers; their current sets only the gain,
which the rows measure.

Comparator kickback at the top of the range
-------------------------------------------

When the comparator benches first ran at all five corners, both comparators missed
5 mV at ff_cold with their inputs at 1.4 V: 12 of 32 reads were wrong and QP never
crossed (``signoff sim signoff/soatia.toml strongarm_decide --corner ff_cold``, level 1).
Without mismatch the comparator there has an offset of +7.9 mV (``strongarm_offset
--corner ff_cold --at level=1 --samples 0``), against 3.4 mV at tt and 5.1 mV at ff_hot.
With a 1 ohm source in place of the post-amplifier's 600 ohm the same run reads
0.1 mV, so the offset is kickback. The strobe pulls charge from both inputs, but VTH
comes from a stiff tester pin while INP sees the post-amplifier's load, so the
common-mode kick turns into a differential error.

After the post-amplifier change of revision 2 the outputs sit higher (1.0 to 1.82 V
over the corners and the test codes) and see about 300 ohm, and the benches follow
that range and source. INN now reaches the comparator through RTH, a resistor of the
post-amplifier load's own shape, so both inputs see the same impedance and the kick
stays common mode. Without it the new range still gave 12 wrong reads at ff_cold and
1.82 V. With it every read is right at every corner and level, the delay is 2.4 ns at
worst (ss_hot, 1.0 V), and the worst offset of 8 samples is 9.4 mV at ff_cold against
the 15 mV row (CI run of commit d715c16).

DAC step high at ff_hot
-----------------------

Fed from the bias block as in the receiver, rather than from an ideal 10 uA sink, the
DAC's step is 10.21 uA at ff_hot, 2.13 % over its 10 uA against the 2 % row
(``signoff sim signoff/soatia.toml test_dac_dc --corner ff_hot``). The bias block's DAC
mirror (two 1 um units with a switch under TEST) copies 10.15 uA there, because its
drain sits at 1.16 V while the reference diode sits at 0.82 V, and the DAC's own
cascoded units add 0.6 %. At ss_cold the step is 1.40 % low. A cascode on the mirror, gated from VCAS, now
holds its drain near the reference diode's voltage. A regular or low-Vt cascode left
the drain 0.3 V low and the step 1.5 to 2.4 % short at every corner, so it is a native
device (1 um by 0.5 um). At the slow corners the DAC's own bias node sits below the
reference diode and the cascode cannot help. The step then read -1.59 % at ss_cold
and +1.64 % at ff_hot (``signoff sim signoff/soatia.toml test_dac_dc --samples 0``).
Once the mirrors from IREF moved to L = 8 (see "Supply step moves I0") it reads
-0.52 % at ss_cold to +1.01 % at ff_hot, +0.15 % at tt, in the CI run of commit
d715c16.

Drawn core
----------

The core is drawn by ``layout/tia_core.tcl``, which Magic runs in batch from ``make
build`` and which writes ``build/layout/tia_core.gds``. Every device comes from the PDK's
own Magic generators (``magic::gencell_makecell``), and the script only places them and
draws straight straps between them. All sizes, the matching orders and the pitches are
variables at the top of the script. Positions are computed from the bounding boxes of
the generated cells, and the finger and segment pitches from the difference between a
cell of n and one of n + 1 fingers, so a size change keeps the layout legal. We tried
this with other finger counts, widths and lengths (for example M1 at 7 fingers of 4 um,
MP at L = 0.5 um, R_f at 2.85 um by 7 um) and KLayout's and Magic's DRC stayed clean.

From the bottom up the core holds:

- R_f in one generator row of six segments, D A B B A D (A = main, B = replica, D =
  dummy). RF1 and RF2 are the two A segments, RFR1 and RFR2 the two B segments in the
  middle, so main and replica share one centroid. The series junctions are joined at
  the bottom ends, and IN and RIN are taken up to a short channel. FB and RFB are
  labelled on their pads.
- The lift to VSS right of R_f, in a second generator row of the same unit (1.41 um by
  5.3 um) at the same height, so R_f and the lift see the same gradient and R_f/R_lift
  tracks. The row holds 13 segments in the order D A B B A B D A A B A B D, where
  RLIFT1 to RLIFT5 are the A segments from the left and RLIFTR1 to RLIFTR5 the B
  segments. Five and five segments cannot share a centroid in a row of ten, so a dummy
  takes the middle slot. The A segments then sit at -5, -2, 1, 2 and 4 pitches from it
  and the B segments at -4, -3, -1, 3 and 5, both centred on the middle.
- M1 and M2 in one substrate tap ring, each as four instances in the order A B B A. M1
  is split into 2 x 10 fingers of 5 um for main and replica alike, M2 into 2 x 9.
  LVS merges the parallel instances, so the schematic keeps one device each.
- The PMOS sources MP and MPR (2 x 12 fingers of 4 um each, A B B A) in an n-well with
  its own n-tap ring.
- R_L on top in the same D A B B A D order as R_f, with VDD, OUT and ROUT taken down to
  a channel above the PMOS ring.

Each lift chain turns at every segment, so its junctions alternate between the bottom
and the top of the row. Every pad of the lift goes on a metal1 stub to a metal2 track
of its own net. The junctions (nlift1 to nlift4, nliftr1 to nliftr4) run only between
their two pads, and the chain ends run to the bus. The top ends of RLIFT1 and RLIFTR1
join the IN and RIN tracks of R_f's channel, which are simply drawn on to the right, so
the lift needs no channel of its own above the row. Below the row a channel of three
tracks carries VSS (RLIFT5, RLIFTR5 and the three dummies) and the bottom junctions.
The procedure (``res_chain``) joins a track of the row beside only where both rows have
one length. When R_f is drawn shorter, as in the planted R_f fault, the lift's ends get
tracks of their own above R_f's, and LVS still matches.

Each ring is drawn by the kit's own guard-ring procedure, with metal1 on its left and
right sides, and is tied to VSS or VDD where that net's source track crosses it. The
dummies are shorted end to end on metal1 and tied to the ring beside them, so LVS drops
them. The lift's dummies also reach its VSS track, which gives that row's ring a metal
path to VSS. Source, drain and gate nets run on metal2 tracks across each row and end
on vertical metal3 risers, one for each net shared between blocks, in a bus left of the
stack. Gate contacts alternate top and bottom at L = 0.15 and 0.25 um, so every
instance has a metal1 gate strap on both sides. Left of the bus stand the VBP filter
(RB1 to RB4, one column of 50 um segments joined end to end) and the two MIM
capacitors, CB above CD. The capacitors are flipped so that their bottom-plate contact
faces away from the bus, and both plates reach the bus on metal4, which nothing else
uses. Every port is labelled in the top cell, on its riser or its pad.

LVS cannot see the centroid order, since segments in a different order give the same
netlist. That order is shown instead by ``doc/tia_core_layout.png``
(``doc/layout_plot.py``, run by hand), and the script places every row from one of
three ordered lists (``mos_order``, ``res_order`` and ``lift_order``), so the picture and
the script agree.

The area, the wiring capacitances and zt_main below are from ``signoff run
signoff/tia_core.toml`` (DRC in KLayout and Magic clean, LVS matched with 30 devices,
the fault caught), which takes 10 to 15 s. The receiver rows are from ``signoff sim
signoff/soatia.toml BENCH --corner CORNER`` on the bench and corner named, once with the
extracted core and once with ``--schematic``.

=======================================  ============================================================
Figure                                   Value
=======================================  ============================================================
Area (tia_core.area_um2)                 6102 um2 (96.5 um x 63.3 um)
Wiring capacitance (tia_core.wiring_fF)  449 fF
Wiring capacitance on IN and RIN         29 fF and 43 fF
Wiring capacitance on OUT and ROUT       58 fF and 58 fF
Main transimpedance at 1 MHz (zt_main)   2.20 kohm at ff_cold to 2.96 kohm at ss_hot, 2.59 kohm at tt
Receiver ac at tt, extracted core        71.48 dBOhm, 1190 MHz, 0.36 dB peaking
Receiver ac at tt, schematic core        71.46 dBOhm, 1232 MHz, 0.35 dB peaking
Input noise at tt (noise bench)          100.9 nA extracted, 100.8 nA on the schematic
Main loop phase margin at ff_cold        68.4 deg extracted, 71.5 deg on the schematic
Replica loop phase margin at ff_cold     79.7 deg extracted, 84.5 deg on the schematic
=======================================  ============================================================

Before the lift was drawn the core measured 5744 um2, 424 fF of wiring and 27 and 40 fF
on IN and RIN (the same extraction, ``--only pex``, on the script without the lift). The
lift adds 1.6 fF between IN and RIN, where their tracks now run on
to the lift, and about 1 fF from each to VSS.

The core bench (``benches/tia_core_open.sp``) feeds VCAS and VBP as the bias block
does, from 20 uA through 28 kohm above one cascode finger and from 50 uA into one PMOS
finger. The lift now carries I0, so the offset loop's sinks are 10 uA sources, the
standing current I_s, plus the bench's mean light at IN, which is zero. Its row holds
the main transimpedance between 2.0 and 3.5 kohm at every corner.

soatia_afe no longer adds estimated wire loads for tia_core, whose nets now come from
the extraction.

The first batch run drew M1 50 um tall, because the generator's ``w`` is the width of
one finger, not the total. The script now gives finger widths throughout.

The first DRC run failed in three places. The guard rings, drawn with contact rows on
all four sides, had mcon spacing and metal1 width errors where the rows meet at the
corners, so only the left and right sides carry contacts now. Every via1 on a
source or drain stripe broke via.5a (1112 places), because a minimum via1 in Magic is
0.26 um wide and the 0.23 um stripe gives it no extra metal1 along either axis. Each via
now grows both of its metals by 0.04 um along y. The strap from the VBP filter stopped
at the centre of its riser and left via2 without its metal2 enclosure, so it now runs to
the riser's far edge. After these fixes DRC was clean and LVS matched on the first
extraction.

The planted layout fault (``tests/faults/res_stub_far_pad.patch``) starts each
channel stub of R_f and R_L at the far pad of its segment, which bypasses RF2 and RFR2
in R_f and RL1, RL2 and RLR2 in R_L. LVS catches it by the short from OUT to VDD that
follows. The lift's stubs are drawn by ``res_chain`` and are left as they are.

Sensitivity from the noise window
---------------------------------

The model took the input-referred density over 1 to 500 MHz, the specification's noise
window, for its 1e-9 BER sensitivity, and read 2.26 uApp and 52.9 dB of dynamic range at
tt. The limiting amplifier after Soatia sees the whole output noise, and 48 % of its
power lies between 0.5 and 2 GHz, above the window, where the chain is still near its
mid-band gain. The model now integrates the chain's output noise (``.noise`` of
OUTP - OUTN) and refers it by the mid-band transimpedance. The first try swept to
20 GHz and refused its own figure, as the sweep's top decade still held 11.6 % of the
power: the post-amplifier's load noise on 150 fF falls only as 1/f in amplitude. The
sweep now runs from 10 kHz to 100 GHz, the part above it is added from the power law
fitted over the top decade, and a slope shallower than f^-0.5 or a tail above 5 % of
the whole is refused. In the CI run of commit 223dd68 the tail falls as f^-0.80 to
f^-0.84 and holds 0.8 to 1.2 % of the power. The full-band noise is 302 nA at tt
against 178 nA in the window, and 332 against 199 nA at ff_hot, the worst corner, which
gives 3.84 uApp and 48.3 dB at tt and 4.19 uApp and 47.6 dB at ff_hot (2.26 and 2.51 uApp
from the window). Both figures are printed, and the sensitivity and dynamic range rows
use the full-band one. The photodiode is a noiseless source in every bench, so its shot
noise is left out of both; the model prints what it would add over the full band at
5 uA mean (42 nA at tt, 38 to 45 nA over the corners). The first try's figures are from
the model bench at tt.

Model fits over the chain's band
--------------------------------

Each block response was fitted with one pole from a decade below its own -3 dB edge to
1.5 times the edge. With the planted fault of two post-amplifier load segments in
parallel, the post-amplifier's edge moved to 5.6 GHz at ff_hot, its band reached
8.4 GHz, where its next pole lies, and the fit strayed 27 %, so the model refused to
run rather than report the fault's transimpedance. Every block is now fitted over one
band, 100 MHz to 2 GHz, where the chain's closed-loop poles and its eye are set. With
the fault the model then reads 64.2 dBOhm at ff_hot (model_transimpedance, 66) and
agrees with the faulty chain's bandwidth within 0.18 % (model bench at ff_hot on the
patched copy, and in the fault check of the CI run of commit 223dd68). In that run the
bandwidth agreement is 0.30 to 2.02 % over the corners, where the old bands gave 0.37 to
1.21 % in the CI run of commit d715c16, and the fits stray from their block runs by up
to 8.4 % (the TIA's pole), 14.1 % (its output
resistance, whose impedance has a shoulder near 1 GHz) and 4.4 % (the post-amplifier
with its input network); the model bench prints each beside the block run it came from.
No second pole was fitted: with the extracted core the model holds within 10 % at every
corner without one, where it had read 10.02 % at ss_cold with the schematic core.

Model's DC sweep too slow for CI
--------------------------------

The first CI run with the model fault (commit d139f0b) took 46 minutes against the 30
that CI aims at. The model's held DC sweep took 9.5 minutes a corner, since every one
of its 601 points needs ngspice's gmin stepping (about 0.8 s a point at tt; raising
itl2, lowering rshunt or raising gmin in a scratch bench did not avoid it), and the
faulty copy's five model runs went two at a time beside the other faults, 21 minutes.
The sweep now takes 2 uA steps within 100 uA of the centre, where the test codes and
the 150 uA distortion lie, and 10 uA steps out to 600 uA. The model bench at tt then
takes 3.0 minutes, and every figure it prints agrees with the 2 uA sweep's to six
digits.

Sequencer wrapper deck outside the sign-off
-------------------------------------------

The deck that runs the sequencer in d_cosim between behavioural comparators was run by
pytest with plain ``ngspice -b``, outside the sign-off's models and start-up. It holds
no kit device, but every deck of the project runs through ``signoff sim``. It is now
the bench seq_cosim with the row seq_cosim_sequence at tt (a passing sequence gives
RESULT 0101 1010 and PASS, a threshold above every level gives DONE without PASS), and
its two pytest cases are gone. The case of a missing Icarus image is now the bench's
own failure: with the image moved away, ``signoff sim`` reported the row unmeasured.

Lift off the sink
-----------------

After revision 2 the sink at IN still carried the lift I0 (about 120 uA) at every light
level, and with its degeneration it made 142 and 57 nA of the 175 nA at tt. The lift
now has its own path. Five segments of the feedback resistor's unit (7.5 kohm) run
from IN to VSS, and five more from RIN to VSS in the replica. At V_IN near 0.76 V they
carry about 100 uA, and since R_f and R_lift are made of the same unit, OUT and ROUT sit
at V_IN (1 + R_f / R_lift) plus the standing current's drop, whatever the corner. The
sink now carries the mean light plus a standing current I_s of 10 uA, which a single
sink unit on VI0 (degenerated by two of the sink's resistor segments in series, as
one of the twelve sink units sees) draws from RIN. Offsets of either sign then still
null, since the sink can move down by I_s. In the 20-sample loop run at 5 uA the main
sink carries 11.9 to 17.8 uA at the null, so the worst part has 6.9 uA left at dark.

With the sink at 15 uA in weak inversion, its noise is close to 2qI, and two more
sources came out from under it. The VCAS line (RC, the PMOS feed and MNC) made about
40 nA at ff_hot through the cascode gate, so VCAS now has 1.8 pF to VSS in the bias
block. R_REF of the post-amplifier made 23 nA at ff_hot, so C_REF grew from 30 x 30 to
60 x 60 um and the replica's pole moved from about 5 to 1.3 MHz. That filter lets ROUT's
step after a 50 mV supply step reach INN more slowly, and the output differential moves
by 11.8 mV at ss_hot where it moved by 7.6 mV with the smaller C_REF (single vddstep
runs, schematic core), against 2.3 nA less noise at ff_hot. Noise had the priority.

Input noise over 1 to 500 MHz with the core extracted (CI run of commit 45a7434):

==================  =======  ========  =======  ========  =======
                    tt       ss_cold   ss_hot   ff_cold   ff_hot
==================  =======  ========  =======  ========  =======
Input noise (nA)    100.9    88.0      104.9    94.8      113.8
==================  =======  ========  =======  ========  =======

At tt the sink and its degeneration make 58.8 nA and the main lift 32.3 nA; the replica's
sink and lift, filtered before the post-amplifier, make 3.2 and 1.5 nA. The noise bench
prints these four parts (``sink_na``, ``lift_na``, ``sink_replica_na``,
``lift_replica_na``) from its device listing and the run's netlist, so they are found
in the extracted core too, where the devices are renumbered.

The replica's fixed sink shrank from I0 to I_s, so the supply step that moved it by
1.5 % now moves ROUT by a twelfth as much. ``vddstep`` reads 0.78 to 3.26 mV (ss_cold)
in the same CI run, against 5.45 mV before, and supply_step_core is met. The lift cost
0.2 dB of transimpedance (71.46 against 71.65 dBOhm at tt). The loop bump is gone at
5 uA, since the sink's gm fell with its current, and peaking reads 0.31 to 0.39 dB over
the corners and at ss_cold with 1.98 V (ac, schematic core).

Dark start aid against I_s
--------------------------

The dark start aid compared one sink unit on VSINK with 4/5 of a unit on VI0, so it let
go at 0.8 I0. With the lift moved off the sink, the sink carries only 10 to 15 uA at the
dark null, and the aid held it near I0 with its 30 uA push. In the first noise run it
sat in its linear region at the null, and its comparator's noise reached VSINK through
MDS, so the input noise read 293 nA at tt. The aid now compares six sink units on VSINK
(half the sink's current, three degeneration segments in parallel) with a quarter of
one I_s unit (MPD2 of one finger against MPD1 of four), so it lets go when the sink
reaches half of I_s, 5 uA, below the null of every part in the 20-sample run.

Below I_s the sink is deep in weak inversion, and the loop's crossover at dark is only
about 10 kHz. The aid hands over at half of I_s, and what is left settles with a time
constant of 10 to 20 us. At the tester's 20 us the dark differential still reads
7.5 mV at tt, 13.1 mV at ss_hot and 3.4 mV at ff_cold (test_entry, CI run of commit
45a7434),
where the old aid reached 0.04 mV. The sequence passes at those corners, since the
slope does not depend on the offset, and the codes 5 and 10 sit 80 mV either side of
the null. A release nearer to I_s would settle faster, but a part whose null sits below
the release point would be held off its null by the aid.

Recovery in both directions and a slow start for the boost
----------------------------------------------------------

The slew boost only pushed current into VSINK. A fall in mean light from 500 to 5 uA
left the sink too strong, and only MN4 (about 0.4 uA) pulled VSINK back, so the output
stayed railed for about 27 us. The boost also started from the detector's 20 ns
filter, and a long run of identical bits at 1 mA came close to its start point.

The boost now has a fast and a slow detector, and each direction needs both. The fast
detector is the one described in "Start-up slew boost", with a mirror image for the
down direction (MBU2, MBC2, MBK3 and MBK4). The up detector starts at a current ratio of
12 across its pair and now lets go at a ratio of 3 instead of 1.5 (MBK1 six units and
MBK2 eighteen, where they were three and twenty-one), which cuts the undershoot after
the boost. The slow detector is the same pair and ratio
behind a further 400 kohm and 2.45 pF on each side of the 1/3 divider, about 1 us,
and its outputs slow_up and slow_dn gate a second switch in series with each boost
path (MBS2 for up, MDN2 for down). A 72-bit run lasts 116 ns, so the slow average
reaches a tenth of the run's level and cannot start a boost. The release stays fast,
since the fast detector opens its switch. The down boost sinks 30 uA from VSINK through
MBN, twelve VLOOP units on ``ts``, so TEST turns it off with the loop amplifier, and
TEST pulls down_on, slow_up and slow_dn to VSS.

The light-step bench (``lightstep``) starts at 5 uA of mean light, steps to 500 uA at
1 us and back to 5 uA at 12 us, and measures the 10 uA pp eye over the two PRBS
patterns that end 10 us after each step. Between those windows the photocurrent is the
mean alone, since the loop sees only the mean and a PRBS of 20 us would cost about
67 CPU-minutes a corner. In single runs on the schematic core the eye is 86.7 to
97.5 % open at every corner 10 us after either step, and the output is back within a
few mV of zero about 6 us after the rise and 1.5 us after the fall. Start-up with
500 uA now settles after 6.2 to 8.3 us (ss_cold), against 5.5 to 7.4 us before, because
the slow detector holds the boost back for about 0.6 us.

CPU cost of a CI run
--------------------

The architecture plan (section "Revision 3: beyond the specification") puts one CI run
(``bash .ci/run``) at about 170 CPU-minutes, against a budget of 120 (user plus sys,
every row and sample count as it stands). We timed one run of every
bench at tt with ``/usr/bin/time -f '%U %S' signoff sim signoff/soatia.toml BENCH
--corner tt --samples 0`` on commit 53706d6, with other jobs sharing the machine, and
counted the runs that CI makes of each: five corners unless the rows name fewer, every
``at`` combination, every mismatch sample, and the five corners again for each planted
fault on the bench's row. The table multiplies the two, so it is an estimate at tt
speed. The slow corners run longer (test_entry took 203 s at ss_hot against 157 s at
tt), which is one reason why the sum falls short of the plan's 170 minutes. A whole CI
run was not timed here.

===================  ====  ===========  ===========  ===========  ===========
Bench                Runs  s a run      CPU-min      s a run      CPU-min
                           before       before       after        after
===================  ====  ===========  ===========  ===========  ===========
eye                     5        382         31.8          121         10.1
testmode               30         54         27.0            5          2.5
whole                   5        307         25.6           49          4.1
model                  10        141         23.5          141         23.5
test_entry              5        157         13.1           26          2.2
thd                     5         79          6.6           12          1.0
loop                   30         10          5.0           10          5.0
startup                 5         55          4.6           24          2.0
strongarm_offset       80        1.7          2.3          1.7          2.3
ac                     11         10          1.8           10          1.8
vddstep                 5         19          1.6           13          1.1
flow                    1         87          1.4           87          1.4
test_dac_dc            15          5          1.2            5          1.2
hold                    5         12          1.0           12          1.0
tia_loop                5          9          0.8            9          0.8
strongarm_decide       10        4.5          0.8          4.5          0.8
the other eight        30     1 to 17         1.8      1 to 17          1.8
eye_settled (new)       5          -            -          176         14.7
tester (new)            6          -            -           80          8.0
lightstep (new)         5          -            -           37          3.1
Total                                       150                     88
===================  ====  ===========  ===========  ===========  ===========

The other eight are noise, supply, strongarm_cin, test_dac_off, test_dac_enable,
fingers, seq_cosim and logic (with its fault). The build, pytest (about 25 s) and the
drawn core's own configuration were not timed here.
testmode (one receiver a run, see the test-mode notes), tester, lightstep, startup and
vddstep were timed later, on the design with the lift, testmode at tt, tester,
lightstep and startup at ff_hot and vddstep at ss_cold. tester, lightstep, startup and vddstep run on KLU,
with every figure equal to four digits or more against the default solver in the same
runs.
The model's ten runs are its five corners and the five of the postamp_load_parallel
fault, and testmode's thirty are five corners, twenty samples and the five corners of
dac_bias_double.

The table, at tt speed, falls well short of what a whole run costs, because the slow
corners run longer and the faults rerun their benches beside the others. The first
clean-clone CI run with every bench of this revision (commit 45a7434) took 7106 s of
user and 118 s of system time, 120.4 CPU-minutes, in 22.6 minutes on 8 cores. KLU was
then added to the tester, light-step, start-up and supply-step decks. The CI run of
commit 00572d7 took 5123 s of user and 108 s of system time, 87.2 CPU-minutes, in 17.5
minutes on 8 cores, against 170 CPU-minutes before this revision. The first run had
other simulations of ours beside it on the machine, which costs CPU time as well as
wall time, so the two totals do not measure the KLU change alone. The CI run of commit cb2d64e,
which changed only the light-step bench's post script, gave every figure of the
sign-off equal to that run's and took 4799 s of user and 103 s of system time,
81.7 CPU-minutes, in 15.9 minutes.

The model's held DC sweep was tried on KLU too, and cost 6 % less at tt with the same
figures, but in that CI run the planted post-amplifier fault made the sweep's operating
point fall back to a transient one at ff_cold, so the model refused to run and the fault
went uncaught. The sweep is back on the default solver, where the same patched copy runs
and model_transimpedance reads 64.8 dBOhm at ff_cold (``signoff sim signoff/soatia.toml
model --corner ff_cold`` on a patched copy).

Four changes made the cuts, each checked against the bench as it was at tt and at
ss_hot. The changed decks ran as copies with absolute include paths from a scratch
configuration that includes signoff/soatia.toml (``signoff sim CONFIG BENCH --corner
CORNER --samples 0``, extracted core), the old ones from signoff/soatia.toml at commit
53706d6 (whole at ss_hot from a copy of that deck).

- KLU. Every changed transient deck sets ``.options klu``. On its own, with the step
  unchanged, it took thd from 79 to 53 s at tt with every harmonic equal to three
  decimals. KLU is kept out of every deck with a ``.noise`` analysis, where it breaks.
- Maximum step. ngspice takes the smaller of the print step and a fiftieth of the run
  as its largest step, so ``tran 10p 200n`` in thd held every step at 10 ps. thd now
  runs ``tran 50p 120n`` (four measured periods after two of start-up) and reads
  -35.73 against -35.74 dBc at tt and -31.79 against -31.79 dBc at ss_hot. The eye
  runs at most 50 ps a step instead of 25 ps. With 100 ps it took longer, 154 s at
  tt. whole runs at most 200 ps a step instead of
  50 ps, and saves only the four vectors that its post script reads.
- Paused tester clock. test_entry ran its 50 MHz clock through the whole 20 us of
  dark power-up, and every edge cut the step. The clock now runs five cycles through
  the reset and starts again at 19.81 us. The sequencer idles until START and ignores
  it meanwhile. OUTP - OUTN before TEST reads 7.299 against 7.303 mV at tt and 13.70
  against 13.66 mV at ss_hot, and the sequence passes at both.
- No repeated simulation. The settled eye bench (see "Eye after the loop has nulled")
  runs one receiver in place of the eye bench's two, its search runs are also its
  measured run, and its 10 uA run takes one pattern. whole pauses its clock the same
  way, from 110 ns until just before START.

The eye figures at tt are 86.99 against 87.53 % (eye_1ma), 99.59 against 99.60 %
(eye_10ua) and 9.69 against 9.66 mV (cm_shift). At ss_hot they are 94.34 against 93.97 %, 93.38 against 94.91 % and 19.74 against
19.76 mV, and the run took 127 instead of 437 CPU-seconds.
whole reads an eye of 99.34 against 99.47 % at tt and 89.20 against 94.87 % at ss_hot,
and function_ok is 1 at both. That eye only has to be open for the row, so we took the
longer step. With 100 ps it read 93.37 % at ss_hot but took 155 CPU-seconds at tt
against 49. At ss_hot the old deck took 230 CPU-seconds and the new one 59.

Eye after the loop has nulled
-----------------------------

The specification starts every eye run from the loop's operating point at the mean
photocurrent. Under 1 mA PRBS that point is not where the loop settles. The chain is
driven hard in one direction (the 1 mA eye at tt has its ones near +0.44 V and its zeros
near -0.92 V), so the mean of OUTP - OUTN over the measured patterns of the eye bench
reads -224 mV at tt and -171 mV at ss_hot, and creeps up by about 2 mV a pattern while
the loop amplifier slews. The eye bench now prints that mean (mean_diff_1ma_mv, and
mean_diff_1ma_pattern1_mv and _pattern2_mv for each measured pattern).

Letting the loop null by itself would take tens of microseconds of 1 mA PRBS, so the
settled bench (``eye_settled``) starts the integrator at the null instead. Each run
holds VSINK at a trial value through ``.ic`` for the operating point and then lets it
go, and a secant search on the mean differential over the window (16 bits after the
lead to the end of the second pattern) places it, at most six runs. The first step
takes 0.55 V of VSINK for every volt of differential. With the quiet sink the chain
gives 0.5 to 2 V of differential a volt, steepest near the null, and at ff_cold five
runs left the search 2.6 mV short (CI run of commit 39dc86a), so a sixth run is
allowed. The last run is the measured one. The same receiver then takes 10 uA (the
stimulus is the 1 mA one scaled by a parameter) from its own operating point for one
pattern, for the common mode. Its project rows hold the mean differential within
2 mV, the eye at 1 mA to 50 % and the common-mode shift to 50 mV, at every corner.

Two things are not at rest in these runs. The bias filters (VBP, VI0 and VCAS, near
0.4 us) start from their values at the operating point, and in the eye bench they move
the mean differential by about 55 mV between the first and the second pattern. The
search folds that into the window, so the row on the mean differential is met by
construction and shows only that the search converged. The loop also keeps pulling
OUTP - OUTN down at the null, by 3.2 to 4.7 mV a pattern (mean_diff_1ma_drift_mv, the
same bits one pattern apart). Its amplifier sees the ripple of the 41 ns input filter,
far larger than its linear range, so it settles where the filtered differential spends
equal time on either side of zero rather than where its mean is zero. The loop's own
rest point therefore lies below a zero mean, and we have not found it here.

The deck and post script of eye_settled, run as ``signoff sim CONFIG BENCH --corner
CORNER --samples 0`` from a scratch configuration that includes signoff/soatia.toml
(extracted core), read:

===========  ==========  =========  ==========  ===============
Corner       VSINK move  eye_1ma    cm_shift    Drift a pattern
===========  ==========  =========  ==========  ===============
tt           -110 mV     86.7 %     35.7 mV     -4.4 mV
ss_hot       -97 mV      93.7 %     43.1 mV     -3.5 mV
ff_cold      -97 mV      88.5 %     20.4 mV     -4.7 mV
ff_hot       -94 mV      86.8 %     17.8 mV     -3.2 mV
ss_cold      -104 mV     92.7 %     47.7 mV     -3.9 mV
===========  ==========  =========  ==========  ===============

From the operating point (the eye bench) the same figures read 87.0 % and 9.7 mV at
tt and 94.3 % and 19.7 mV at ss_hot. The eye hardly moves, but the output common mode
at 1 mA rises by 23 to 26 mV at those corners once the loop has taken the sink current
down. At ss_cold the settled shift reads 47.7 mV against the 50 mV of the row, the
closest figure of the bench.

A run costs 146 to 176 CPU-seconds over the corners (four 1 mA runs and the short 10 uA one), so
the bench adds about 15 CPU-minutes to CI.

Long runs of identical bits
---------------------------

The slow boost must not fire on long runs of identical bits. Two benches run the eye
around such runs at 300 uA and 1 mA peak-to-peak, each from the operating point at the
mean: ``eye_run72`` sends a PRBS7 pattern, 72 ones and another pattern, and
``eye_prbs15`` sends the 283 bits of 2^15-1 PRBS from 127 bits before its 15 ones to
127 bits after the 14 zeros that follow them (``benches/prbs.py --segment`` and
``--run``). Each prints the eye before the run (bits 16 to 126) and over the bits after
it, the largest boost_on and the move of VSINK across the run. A run of either costs
150 to 170 CPU-seconds at tt, 13 to 14 CPU-minutes over the corners, so the two are not
in CI. ``make runs`` runs them at tt and ss_hot.

With ``signoff sim signoff/soatia.toml BENCH --corner tt --samples 0`` (extracted core,
today's loop):

==================  =========  =========  ==========  ==========  ==========
Stimulus            Light      boost_on   VSINK move  Eye before  Eye after
==================  =========  =========  ==========  ==========  ==========
72 ones             300 uApp   1.79 V     +3.8 mV     95.5 %      87.8 %
72 ones             1 mApp     0.79 V     -1.1 mV     89.9 %      87.4 %
PRBS15, 15 and 14   300 uApp   0.02 V     0.0 mV      96.7 %      96.5 %
PRBS15, 15 and 14   1 mApp     0.02 V     -0.2 mV     94.4 %      91.0 %
==================  =========  =========  ==========  ==========  ==========

The boost stays off through the longest runs of 2^15-1 PRBS. Through 72 ones it fires
at 300 uA (boost_on reaches the supply) and half-way at 1 mA, and the 300 uA eye after
the run closes from 95.5 to 87.8 %, but it stays open at both levels. At 1 mA the runs
start 170 to 220 mV from the null (see "Eye after the loop has nulled"), which holds
the detector's differential down, so the 1 mA figures understate what a settled
receiver would see.

At ss_hot (``--corner ss_hot``, the second corner of ``make runs``) the boost stays off
in all four cases (boost_on at most 0.25 V through 72 ones and 0.02 V through the
PRBS15 runs). The eye after 72 ones reads 94.8 % at 300 uA and 93.8 % at 1 mA, against
95.5 and 95.1 % before, and after the PRBS15 runs 96.5 and 95.2 %, against 96.7 and
95.5 %. The mean differential over a piece of PRBS15 follows the ones and zeros that
the piece holds, so the benches print it but it says little about the loop.

Crossings after revision 3
--------------------------

The benches that the lift and the new boost touch ran once more, outside CI, at the ten
crossing corners of "Crossings of the ranges" (``signoff sim CONFIG BENCH --corner
CORNER --samples 0`` from a scratch configuration that includes signoff/soatia.toml,
extracted core): loop at 5 and 500 uA, noise, startup, lightstep and ac, 60 runs.

The first lightstep round failed at four hot crossings (typical transistors at 1.62 V,
slow transistors with low R, fast ones with high R, fast transistors at 1.62 V, all at
85 C). The down boost let go at a ratio of 3, about 100 mV below zero, and the
dark loop, slowest there, was still 37 mV short 10 us after the fall in light, which
closed the 10 uA eye. The down detector now lets go at a ratio of 1.5, as the old up
one did (MBK3 three units and MBK4 twenty-one), while the up detector keeps its ratio
of 3, since the up boost's overshoot grows with the sink's gm at 500 uA. After the
change the eye is 83.5 to 92.0 % open 10 us after either step at all ten crossings, with
the output 12.7 mV short at worst (slow transistors, low R, 85 C).

The other figures at the crossings: input noise 86.8 to 116.5 nA (slow transistors, low
R, 85 C, against the 120 nA row), start-up 6.2 to 8.5 us (slow and cold at 1.98 V), loop
cutoff 85 to 159 kHz and phase margin 74.3 degrees or more, peaking 0.41 dB at most,
transimpedance 69.2 dBOhm or more, bandwidth 1034 MHz or more.

Quiet sink for low light
------------------------

After revision 3 the sink's twelve units carried I_s and the mean light in weak
inversion, so at 5 uA their noise was close to 2qI (57.6 nA at tt), and at 500 uA
they carried about 42 uA each over 108 ohm with gm R near 0.4 (214 nA from the FETs at
ff_hot). The sink is now two paths in parallel at IN.

The fine path carries I_s and the light up to some tens of uA. It is two short devices
(MF, W = 5 um, L = 0.15 um), each over its own 40 kohm of res_high_po, so R_s is
20 kohm with about 0.4 V across it at 20 uA and its noise falls towards 4kT/R_s. A
longer device lost its degeneration above about 150 MHz, because its source
capacitance shorts R_s there (36.5 nA at tt with W = 30, L = 0.5; 19.2 nA now). The
twelve units (MS[11:0], W = 10 nf = 2, L = 0.5) take the rest, each over its own
6.6 kohm, so gm R is about 2 at 42 uA with 0.25 V across the resistor.

The integrator drives the units' gates, and the fine gate (vfine) sits about 0.6 V
above VSINK, so the units stay off until the fine path nears the top of its range. A
single PMOS follower made the shift first, but it moved by -1.5 mV/K against the
units' turn-on, so the units conducted at 5 uA when hot and the fine path ran out of
range for low-offset parts when cold. The shift is now a PMOS follower (MHP) whose
V_SG a matched PMOS diode (MHN) takes back, plus 5 uA through RH (about 105 kohm),
filtered by CF (2.45 pF). The units' gates see VSINK through RU and CU (about 7 kohm
and 4.9 pF), since without that filter the integrator's second stage put about 110 nA
into IN at 500 uA.

With the amplifier driving VSINK directly, the dark VSINK sat at 0.1 to 0.2 V, where
the output mirror (MN4) starved. Low-offset parts at ss_hot then nulled up to 1.4 uA
off, and some lost the loop. The integrator is now a Miller capacitor (CI[23:0], still
59 pF, with RZ in series) around a 40 uA common-source stage (MCS with its load MCL),
which holds MN4 at MN3's drain voltage. The slew boosts and the dark aid act on the
stage's input (vx) with their polarity swapped. The eye bench with the integrator
placed at the null holds vz as well as VSINK, because holding VSINK alone put the
stage's input at a rail (-655 mV of mean differential).

The loop's crossover follows the sink's conductance, about 1/R_s in the dark and
about I/V_R at 500 uA. The fine path's lower conductance is made up by the loop
amplifier's Gm (its tail is six bias units, about 10 uA, the pair still in weak
inversion, and the output mirrors ratio 1 to 2), never by a smaller integrator, so the
held drift, which goes as the leakage times the dark cutoff over Gm, stays as it was.

The dark aid now compares a copy of one fine unit on vfine with a sixth of I_s. While
it runs, one more finger joins the reference, so it starts below a third of I_s and
lets go above two thirds, and it can never rest in its linear region at a part's null.
It pushes with its own 5 uA, so that the filtered vfine can follow. In the dark run
(bench dark, 20 fixed-seed samples at ss_hot) the aid is off in every sample, and the
nulls run from 6.3 to 13.4 uA. The dark cutoff of the slowest sample is 3.5 kHz (a
time constant of about 45 us, single loop runs at ss_hot), so the production test waits
250 us from a dark power-up, five of those time constants.

Attempts at the 90 nA budget at ff_hot (single noise runs on the extracted core, with
the one-tail post-amplifier unless stated):

======================================================  ==============================
Attempt                                                 Input noise at ff_hot, 5 uA
======================================================  ==============================
One PMOS follower for the shift                         sink's part 30.0 nA (units
                                                        conducting when hot)
Fine device W = 30, L = 0.5                             sink's part 36.5 nA at tt
Units at L = 1 instead of 0.5                           91.1 nA (units 15.7 nA)
RH 5 % longer, R_REF twice as long                      90.1 nA
RH 10 % longer, R_REF twice as long                     89.9 nA, but in 20 loop
                                                        samples at ss_hot and 5 uA one
                                                        part nulls 3.7 uA off, so not
                                                        taken
As built (CI run of commit 0afc076)                     90.5 nA
======================================================  ==============================

Input noise over 1 to 500 MHz with the core extracted, and its sink and lift parts
(CI run of commit 0afc076):

==========================  =======  ========  =======  ========  =======
nA                          tt       ss_cold   ss_hot   ff_cold   ff_hot
==========================  =======  ========  =======  ========  =======
Input noise, 5 uA mean      76.1     63.4      80.3     71.4      90.5
Fine path, 5 uA             19.2     16.7      19.9     18.2      21.6
Units, 5 uA                 8.0      4.6       11.5     3.2       11.7
Lift, 5 uA                  32.3     27.2      32.8     31.1      37.5
Input noise, 500 uA mean    148.6    124.8     151.2    144.5     174.2
Units, 500 uA               119.4    101.4     122.4    114.3     137.5
==========================  =======  ========  =======  ========  =======

The post-amplifier's tails make 0.7 to 1.1 nA at every corner. The loop's low cutoff
reads 11.8 to 16.2 kHz at 5 uA, 43 to 283 kHz at the hand-over (15, 30 and 60 uA) and
336 to 559 kHz at 500 uA (ff_cold), with a phase margin of 79 deg or more; without
light it is 8.3 kHz at ss_hot and 11.2 kHz at tt (same run).

The units' part at 5 uA (3 to 12 nA) does not come from their current alone: longer
units made it larger, which points at their capacitance at IN. As built, one of 20
loop samples at ss_hot and 5 uA (sample 6) also reads a residual of 2.94 uA, with an
operating point that fell back to a transient one. The residual row is held at tt,
where the worst of 20 is 0.53 uA, so this stays a note on the low-offset parts at
ss_hot rather than a failed row. R_f (61 nA), the lift
(37.5 nA) and the post-amplifier's loads, degeneration and pair (36 nA together) make
80 nA at ff_hot, and the fine path's resistor cannot fall below its 4kT/R_s, so the row
input_noise_quiet stays open at ff_hot. The architecture plan's revision 4 keeps R_f as
it is until the overload change bounds the input's swing.

Post-amplifier tails at the middle of R_deg
-------------------------------------------

Each post-amplifier tail sat under one source with R_deg between the sources, so its
noise current entered the differential, 38.6 of the 100.9 nA at tt. The two tail
units (XMT[1:0], 180/0.5 each) now share one node at the middle of R_deg, and each half
of R_deg is two 250 ohm units in parallel, so the pair is degenerated as before. A
tail current at the middle splits equally and the pair rejects it: the tails now make
0.7 to 1.0 nA. At full steer the tail sits as far below the on side's source as the
off-side tail did before, so the headroom is that of the two tails. In the 1 mA eye
its lowest voltage is 0.100 V at ss_cold and 0.119 V at ss_hot, against 0.090 and
0.107 V before (single runs at commit b797221). The tails' output resistance no longer
shunts the degeneration, which costs 0.2 dB of transimpedance, and THD at tt moves
from -48.6 to -44.7 dBc (worst -40.0 dBc at ff_hot).

Supply step at the slicer
-------------------------

After a 50 mV supply step OUT and ROUT move about 0.12 V/V at once, but INN followed
ROUT only through R_REF and C_REF (145 ns), so OUTP - OUTN was 6.3 to 8.2 mV off 10 ns
after the edge, while the row on OUT against ROUT was met. One of the eight equal
C_REF units is now tied to VDD, so INN steps with the supply and the filter carries
only the difference. The new row supply_step_slicer reads OUTP - OUTN from 10 ns after
the edge: 0.19 to 2.0 mV over the corners (vddstep, commit b797221). In .noise VDD is
an AC ground, and the input noise reads 93.364 nA at tt with that unit on VDD or on VSS.

With the quiet sink merged, the first clean-clone CI run (commit 39dc86a) read
6.93 mV at ss_cold. The fine gate followed the supply almost one for one, 51 mV about
2 us after the 50 mV step, because the PMOS sources on fbias (MHB, MHC and their
diode MHD, 4 um units at L = 8) sat within their saturation voltage of VDD at the slow
corner. The fine path's current then stepped, and the loop took it back over its own
time constant. Every source on fbias now has 16 um units at the same ratios, and vfine
moves by 16 mV. supply_step_slicer reads 1.2 to 2.0 mV and supply_step_core 0.8 to
3.2 mV over the corners (single vddstep runs on the design of commit 9c37406).

Model refused the faulted chain
-------------------------------

The model's DC hold deck parks the sink's drain on a source and lets the loop rail
unseen. With the Miller integrator its operating point fell back to a transient one
at ff_cold in the same CI run, and at tt once a node set was tried, so the deck now
pins VSINK and the stage's input with two sources. Neither reaches IN while the sink
is parked, and the levels table at tt reads a drift of 0 mV.

With the one-tail post-amplifier the model refused to run on the planted fault
postamp_load_parallel at ff_hot: 7.7 % of the output noise lay above the 100 GHz sweep,
against its 5 % limit. The old tails' noise had fallen fast above 10 GHz. Without it
the top decade falls as f^-0.74 instead of f^-0.82, and the extrapolated tail grows.
The fault was then reported unmeasured, which counts as not caught. The chain's output
noise is now swept to 1 THz, which leaves 2.7 % above the sweep on the faulted copy,
and the model reads 64.46 dBOhm there, below the row's 66 (single runs on a patched
copy).

Test mode against IREF
----------------------

The DAC's LSB is a copy of IREF, so it follows IREF one for one, while the
transimpedance moves only about 3 % from 18 to 22 uA. A procedure that assumed 10 uA
read 11.3 % at tt and 12.3 % at ff_hot with IREF at 22 uA. The tester forces IREF, so
the procedure takes the LSB as IREF/2, and the testmode and tester decks take IREF as
a parameter and fit the slope against codes at -7.5, -2.5, 2.5 and 7.5 LSB. At ss_hot
with IREF at 22 uA OUTP at code 0 reaches 0.64 V below the supply, the old bottom of
the search window, so the window now runs from VDD - 0.70 V to VDD - 0.06 V, and the
comparator rows reach 0.71 V below the supply (level -0.2).

Contradicting tester reads at ss_cold
-------------------------------------

With IREF at 18 or 22 uA the tester bench at ss_cold read levels that contradicted
earlier reads, and the levels it found were off by up to 13.7 mV. The outputs
repeated within 0.15 mV at every strobe and the null before each read within 0.08 mV,
so the 20 us re-null was not the cause. The comparators were. In one read CMPP read 1
with OUTP 6.6 mV below VTH, and in another 0 with OUTP 3.2 mV above it, although its
drains split the right way. The transient ran with a 1 us maximum step, so the latch
regenerated over steps of about 200 ps, and near balance the decision followed the
integration history rather than the input. The comparator benches run at 100 ps or
less and never showed it. The tester and repeatability decks now place breakpoints
every 50 ps over the first 4 ns of each strobe, and the repeatability bench
(tester_repeat, ss_cold, 18 uA, commit f05d6fc) reads no contradiction in 32 reads
near the levels, against 18 without them. The circuit did not change. An unstrobed
CMPN moved CMPP's threshold by under 0.02 mV, and the threshold stays within 3 mV over
levels from 1.09 to 1.40 V, so kickback and a level-dependent offset are ruled out too.

Dark power-up before the first read
-----------------------------------

Without light the fine path carries I_s alone and the loop is at its slowest. The
slowest of 20 fixed-seed parts at ss_hot has a dark cutoff of 3.5 kHz, a time constant
of about 45 us (single loop runs before the merge), so the production test waits
250 us, five of those time constants, before TEST first rises. The tester bench's
powerup mode ramps the supply, keeps the part dark, waits that long and runs the whole
procedure. At ss_hot the nominal part is 0.02 mV from its null when TEST first rises,
and the procedure passes in 36 reads (row tester_power_up, CI run of commit 0afc076).
The test-entry bench still raises TEST at 20 us and passes at every corner, since an
offset left at that time moves every code alike.

CPU cost after revision 4
-------------------------

The clean-clone CI run of commit 0afc076 took 9858 s of user and 96 s of system time,
166 CPU-minutes, in 27.9 minutes on 8 cores, against the plan's 120. The machine of
this run is slower than the one that timed commit d434731 at 86 CPU-minutes: the same
commit took 8102 s of user and 79 s of system time here, 136 CPU-minutes, in 24.9
minutes. The budget is therefore missed on this machine before the revision too, and
stays open in ``signoff/pending``. Run times a bench, read from the run folders of the
two runs (wall time of each run with eight in parallel, so an estimate):

===========================  =====  ========  =====  ========
Bench                        Runs   CPU-min   Runs   CPU-min
                             d434731          0afc076
===========================  =====  ========  =====  ========
tester                           6      13.0     11      41.8
eye_settled                      5      22.6      5      22.4
eye                              5      21.2      5      22.3
postamp_load_parallel fault      6      24.0      6      16.0
model                            5      20.3      5      10.2
whole                            5       7.9      5       8.1
lightstep                        5       6.9      5       7.1
loop                            30       3.7     50       6.4
dark (new)                       -         -     20       3.5
tester_repeat (new)              -         -      1       2.4
all benches                                143.5            170.1
===========================  =====  ========  =====  ========

The clean-clone CI run of commit d194c18, which differs from 0afc076 in documents and
the results script alone, took 8807 s of user and 88 s of system time, 148
CPU-minutes, in 26.0 minutes, so two runs of the same benches differ by about 10 % here.

The tester's new rows at 18 and 22 uA and its dark power-up run add five runs, and each
run takes about 75 % longer than before, which is not traced yet. The model got
cheaper once its DC hold pinned the parked integrator.

Offset-loop peaking at high light
---------------------------------

The ac bench ran at 5 uA of mean light only, where the loop crosses over near 10 kHz.
The loop's crossover follows the sink's conductance, and at 500 uA it reached 380 to
670 kHz. Above it the loop's phase kept falling, through the 3.5 MHz filter ahead of
the pair, the units' gate filter (RU and CU, 4.6 MHz) and the amplifier's mirrors,
before the loop gain had fallen far: at ss_cold with 1.98 V its phase was -158 deg at
3 MHz with its magnitude at -15 dB, so ``|1 + T|`` fell below 1 and ``1/|1 + T|``
lifted the transimpedance by 2.31 dB (Tian probe of the loop bench). The rows peaking_light (60 to 500 uA, every
corner) and peaking_light_crossings (500 uA at the supply and temperature ends with
tt, ss and ff) read 2.18 and 2.36 dB, at ss_cold with 500 uA and at ss_cold with
1.98 V. The bump is the one of "Offset-loop peaking", which went away at 5 uA when the
quiet sink lowered the sink's conductance at low light.

Attempts, in single ac runs at ss_cold, 1.98 V and 500 uA (2.36 dB as built):

==========================================================  ============================
Attempt                                                     Result
==========================================================  ============================
CU halved (gate filter near 9 MHz)                          2.24 dB
RFP and RFN halved (filter near 7 MHz)                      2.20 dB, 2.17 with CU halved
CU removed                                                  0.95 dB, but the loop's lift
                                                            1.74 dB at 5.5 MHz, near the
                                                            10 MHz reference, and 270 nA
                                                            of input noise at 500 uA
                                                            (ff_hot), against 200
RZ at L = 5, 8 and 24 (12 as built)                         2.73, 1.98 and 4.91 dB
Lag-lead ahead of the pair, halving the gain above 200 kHz  1.16 dB at 500 uA, but
(worked on the loop bench's measured loop gains)            0.60 dB of loop bump at
                                                            5 uA against the 0.5 dB
                                                            budget; no spacing met both
==========================================================  ============================

The gate filter keeps the second stage's and RU's noise off the units, so it stays.
The loop amplifier's Gm now falls as the units take over. MN1 and MN2 each have their
own tail (MNT and MNT2, 5 uA each), RGM (about 18 kohm, 2.5/gm of a pair device) joins
the two tails, and MGS shorts RGM while a copy of one sink unit (MGU over RGU) carries
less than the current of MGB, about 4 uA. Above that, about 50 uA of mean light at
the slow corners and 60 to 100 uA at the fast ones (single runs), full_gm falls, MGS
opens and the pair is degenerated, so its Gm halves: at ss_cold and 500 uA the loop's
crossover falls from 597 to 276 kHz (Tian probe, single loop runs). The mirrors carry the same currents as before, so their poles stay where
they were. Without light and at 5 uA MGS is on, and its 0.3 kohm costs about 3 % of
the dark cutoff (8.09 kHz at ss_hot, from 8.31).

The first cut took MGB as a long fbias unit (16/8, 2.5 uA). Its output resistance made
full_gm a node of very high gain, and with the planted fault postamp_load_parallel
the model's open-loop deck at ss_cold fell back to a transient operating point, so
that fault went uncaught. MGB is now a short device (0.5/0.5), which gives full_gm a
moderate gain, and the deck converges at every corner with and without the fault.

In a sweep of the ac bench over 13 lights from 20 to 500 uA at the five corners and
at the twelve crossings (single runs), the peaking is 1.17 dB at most, at 500 uA with
slow transistors, -40 C and 1.98 V, and 1.01 dB at 50 uA, where the Gm has only
begun to fall (same crossing). In the CI run of commit d7437c2 the noise rows do not
move (90.54 nA at 5 uA and 174.1 nA at 500 uA, ff_hot), the rows peaking_light and
peaking_light_crossings read 1.12 and 1.17 dB at worst, and the start-up row rises
from 7.4 to 8.67 us at ss_hot, since the loop's linear tail after the boost lets go
runs at half the crossover.

That CI run took 314 CPU-minutes (18592 s user, 239 s system) in 55.7 minutes, against
166 for commit 0afc076. Run alone on this machine, before and after the change, the
tester bench at ss_hot took 1240 and 1248 s of CPU and the light-step bench at tt 122
and 123 s, so the change costs no time a run, and the new peaking rows add 32 ac runs
(about 6 CPU-minutes). The rest is the machine, and ci_cpu_budget stays open.

Slow settling after a fall of the mean light
--------------------------------------------

The README and the datasheet said that the loop settles within 10 us of any step of
the mean light between 5 and 500 uA. That holds for power-up and for a rise: 10 us
after the rise, OUTP - OUTN averages 0.26 to 0.37 mV over the light-step bench's two
10 uA patterns. After a fall from 500 to 5 uA the last part of the way is left to the
loop's linear tail at 5 uA, whose low cutoff is 11.5 to 15.9 kHz. The bench's 10 uA
eye is open 10 us after the fall at every corner, but over its two patterns
OUTP - OUTN averages -4.2 to -11.5 mV, beyond 5 mV at every corner but ff_cold (CI run
of commit d7437c2). The documents now claim the open eye after a step in either
direction and the settling after a rise alone, and the peaking rows name the mean
light at which they run.
