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

Three rows miss at the low-supply corners for one cause. At 1.62 V the TIA load
resistor has about 0.47 V across it once OUT sits at V_GS(M1) + I0 R_f, so M1 runs at
about 0.9 mA and its current swings by nearly half at 150 uA peak-to-peak. The TIA alone
then gives -34 dBc of HD2 at ss_hot, and the chain -29.98 dBc against the -30 dBc THD
row. The post-amplifier tail under the lit side still falls to 0.05 V in 1 mA ones, so
the common mode moves 62 mV at ss_cold and 70 mV at ss_hot against 50 mV. In test mode
the +75 uA code takes that tail near the edge of saturation, and with mismatch the
test-mode transimpedance misses by up to 14 % in 20 samples. Raising I0 helps the tails
and hurts M1, and the reverse holds for lowering it: at ss_hot the THD read -29.5 dBc
with I0 = 165 uA and -25.9 dBc with 195 uA, against -29.98 dBc at 180 uA. A PMOS current source beside R_L
would carry most of M1's bias and free the headroom for both, but it changes the
architecture and needs its own review, so these rows stay listed in signoff/pending.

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
segments (RBP1 to RBP3, RBM, RBN1 to RBN3) takes one seventh of OUTP - OUTN, and two
1 pF capacitors filter it at about 20 ns. A weak-inversion pair (MBD1, MBD2) compares
the two sides, and the node boost_on rises when the current on the OUTP side is more
than 12 times the one on the OUTN side (MBU against MBK1 and MBK2). boost_on then opens
MBS, and MBP pushes about 30 uA into VSINK. While the boost runs, MBKS drops MBK2,
so the ratio falls to 1.5 and the boost lets go near 0.15 V. This hysteresis matters
because the boost must start only well above the steady 1 mA eye and stop close to
balance. TEST turns off the detector tail and the boost reference through the same
switch as the loop amplifier (ts), and MBTS holds boost_on at VSS.

The threshold could not sit just above the ripple. The 1 mA eye starts from the
operating point at its mean, and during the 620 ns of the eye testbench the filtered
differential runs well off zero: it reached 0.59 V at ss_hot, 0.54 V at ss_cold, 0.47 V
at tt and 0.34 V at ff_cold (the loop filter nodes probed in a copy of the eye deck, run
through ``signoff sim`` and not kept). The output saturates near 1.12 V at power-up.
A DC sweep of the detector alone (also a temporary deck) put the start at 0.68 V at
ss_cold, 0.80 V at tt, 0.92 V at ss_hot and 0.67 V at ff_cold, and the release at 0.12
to 0.16 V. In the eye testbench boost_on stays below 0.03 V at tt and ss_hot
(boost_on_1ma_max_v).

Settling of the startup testbench (``signoff sim signoff/soatia.toml startup --corner
CORNER``) is 5.4 us at tt, 6.4 us at ss_cold and ss_hot, 4.5 us at ff_cold and 4.7 us
at ff_hot, against the 10 us row. The boost itself is done 2.3 to 3.8 us after the
supply starts, and the rest is the small-signal loop pulling in the undershoot that
follows (next entry).
The 5 us start-up budget of the architecture is therefore missed by up to 1.4 us at
the slow corners, although the row is met. Dark, with 5 uA, the loop nulls after
7.3 us at ss_hot (``--at iavg=5e-6``), with no wrong-sign state.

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
(``signoff sim signoff/soatia.toml hold --corner CORNER``). The 24 mV seen earlier at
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

Supply crossings
----------------

The short benches ran once at ff_hot with 1.62 V and at ss_cold with 1.98 V
(``signoff sim signoff/soatia.toml BENCH --corner CORNER --at vdd=V``). The ac, loop,
testmode and eye benches held their rows there, but for peaking at ss_cold and 1.98 V,
which read 1.63 dB against 1.5. That bump is the offset loop's, near 0.7 MHz, where
the loop gain has fallen to a few tenths and the mirror poles near 2 MHz turn it
towards -1. The case is kept as the row peaking_ss_cold_high_supply and is listed in
signoff/pending.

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

Finger counts do not ratio
--------------------------

A review of the test-mode change found the test-mode transimpedance 28 % high at
every corner. In the kit's models a device's current does not scale with its finger
count: at one gate voltage, one 1 um finger gave 6.5 uA, two gave 13.0, four gave 20.0
and fifteen gave 111, so the DAC bias copied 12.8 uA from the four-finger reference and
the "75 uA" test sink carried 99 to 118 uA. Every ratioed mirror of the bias block, the
sinks and their references is now built from repeated single-finger instances. The
test-mode error is 3.9 % at tt, 1.5 % at ss_cold and 5.7 % at ff_hot in single runs.
The post-amplifier tails still copy a 3 um diode with 5 um fingers; their current sets
only the gain, which the rows measure.
