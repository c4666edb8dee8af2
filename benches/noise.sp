* Soatia noise: input-referred noise current, 1 to 500 MHz, at the mean photocurrent iavg (5 uA unless a row sets it)
.include rx_idle.spice
.param vdd=1.8 iavg=5u

vdd VDD 0 {vdd}
xrx VDD 0 IN OUTP OUTN rx_idle

* photodiode, its shot noise left out so the figure is the receiver's own
ipd VDD IN dc {iavg} ac 1
cpd IN VDD 250f

.control
* the last argument lists each device's integrated part in the noise2 plot
noise v(outp, outn) ipd dec 40 1e6 500e6 1
setplot noise1
wrdata noise_density.dat inoise_spectrum
setplot noise2
let in_rms_na = inoise_total * 1e9
let on_rms_mv = onoise_total * 1e3
print in_rms_na on_rms_mv
print all > noise_devices.txt
.endc
.end
