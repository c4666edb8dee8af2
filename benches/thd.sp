* Soatia thd: 150 uA peak-to-peak at 50 MHz around 75 uA
.include rx_idle.spice
.param vdd=1.8 iavg=75u iamp=75u
.options klu

vdd VDD 0 {vdd}
xrx VDD 0 IN OUTP OUTN rx_idle

* photodiode
ipd VDD IN sin({iavg} {iamp} 50e6)
cpd IN VDD 250f

.control
save v(outp) v(outn)
tran 50p 120n
wrdata thd.dat v(outp) v(outn)
.endc
.end
