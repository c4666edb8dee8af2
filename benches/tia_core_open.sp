* Soatia tia_core_open: main TIA transimpedance at 1 MHz and output level, core alone
.param vdd=1.8 i_s=10u light=0

vdd VDD 0 {vdd}
xdut VDD 0 IN OUT OUT RIN ROUT ROUT vcas vbp tia_core

* cascode gate as the bias block makes it: 20 uA through 28 kohm above one cascode finger
icas VDD vcas 20u
rcas vcas ncas 28k
xmcas ncas ncas 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* load source reference: 50 uA into one PMOS finger
ibp vbp 0 50u
xmbp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* offset-loop sinks at rest: the lift carries I0, so each sink holds the standing
* current I_s, plus the mean light at IN
isink IN 0 {i_s + light}
isinkr RIN 0 {i_s}

* photodiode and its capacitance
ipd 0 IN dc {light} ac 1
cpd IN VDD 250f

.control
op
let out_v = v(out)
let rout_v = v(rout)
let in_v = v(in)
print out_v rout_v in_v
ac dec 20 1e5 1e7
meas ac zt_ohm find vm(out) at=1e6
let zt_kohm = zt_ohm / 1e3
print zt_kohm
.endc
.end
