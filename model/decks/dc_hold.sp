* Soatia model: DC transfer with the offset-loop sink held at its operating point
.param iavg=5u sink_current=@sink_current@ sink_voltage=@sink_voltage@

vdd VDD 0 {vdd}
iref VDD iref 20u
vth vth 0 {vdd/2}
xfront VDD 0 IN iref OUTP OUTN 0 0 0 0 0 0 vth cmpp cmpn out out rout rout sink soatia_front
cload_p OUTP 0 150f
cload_n OUTN 0 150f

* photodiode
ipd VDD IN dc {iavg}
cpd IN VDD 250f

* The sink's drain is parked on a source at the operating voltage of IN, and a bench
* source takes over its operating current, so the integrator can rail unseen.
vsink sink 0 dc {sink_voltage}
ihold IN 0 dc {sink_current}

* The parked loop's Miller integrator has no DC state of its own, and the operating
* point fell back to a transient one at some corners, so both of its ends are pinned.
* Neither reaches IN while the sink is parked.
vpin_sink xfront.xloop.vsink 0 dc 0.4
vpin_x xfront.xloop.vx 0 dc 0.5

.control
dc ipd @low@ @fine_low@ @step@
wrdata dc_hold_low.dat v(outp) v(outn) v(in)
dc ipd @fine_low@ @fine_high@ @fine_step@
wrdata dc_hold.dat v(outp) v(outn) v(in)
dc ipd @fine_high@ @high@ @step@
wrdata dc_hold_high.dat v(outp) v(outn) v(in)
.endc
.end
