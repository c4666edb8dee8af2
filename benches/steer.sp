* Soatia steer: DC sweep of OUT from floor to ceiling, post-amplifier tail and pair V_DS
.include ../design/soatia_afe.spice
.param vdd=1.8

vdd VDD 0 {vdd}
iref VDD iref 20u
vth vth 0 {vdd/2}
xfront VDD 0 IN iref OUTP OUTN 0 0 0 0 0 0 vth cmpp cmpn out out rout rout sink_open soatia_front
cload_p OUTP 0 150f
cload_n OUTN 0 150f

* The offset loop's sink is left off IN, so that a DC sweep can steer the chain. One
* bench current stands for the light and the sink together. The lift has its own path,
* and with 500 uA of mean light the sink draws that plus I_s, about 510 uA, so the zeros
* and ones of 1 mA PRBS are -510 uA and +490 uA, and -10 uA (I_s alone) is rest.
ipd VDD IN dc 0
cpd IN VDD 250f

.control
save v(out) v(rout) v(outp) v(outn) v(xfront.xpostamp.sa) v(xfront.xpostamp.sb) v(xfront.xpostamp.tail)
dc ipd -0.51m 0.49m 5u
let vds_a = v(outp) - v(xfront.xpostamp.sa)
let vds_b = v(outn) - v(xfront.xpostamp.sb)
let cm = (v(outp) + v(outn)) / 2
meas dc out_floor_v min v(out)
meas dc out_ceiling_v max v(out)

* tail at rest and at full steer either way
meas dc tail_rest_v find v(xfront.xpostamp.tail) at=-10u
meas dc tail_min_v min v(xfront.xpostamp.tail)
meas dc tail_zeros_v find v(xfront.xpostamp.tail) at=-0.51m
meas dc tail_ones_v find v(xfront.xpostamp.tail) at=0.49m

* pair drains, and the on side at full steer
meas dc pair_a_vds_min_v min vds_a
meas dc pair_b_vds_min_v min vds_b
meas dc pair_a_vds_zeros_v find vds_a at=-0.51m
meas dc pair_b_vds_ones_v find vds_b at=0.49m

meas dc cm_min_v min cm
meas dc cm_max_v max cm
let cm_swing_mv = (cm_max_v - cm_min_v) * 1e3
print cm_swing_mv
.endc
.end
