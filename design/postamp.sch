v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {postamp: degenerated differential post-amplifier} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p_IN lab=IN}
C {devices/ipin.sym} -200 -140 0 0 {name=p_REF lab=REF}
C {devices/opin.sym} -200 -120 0 0 {name=p_OUTP lab=OUTP}
C {devices/opin.sym} -200 -100 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -200 -80 0 0 {name=p_VTAIL lab=VTAIL}
T {20 kohm, with CREF a 1 MHz pole that keeps R_REF and the replica quiet in band} 40 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RREF
W=0.35
L=18
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 100 30 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {seven of eight 30 x 15 um units to VSS, about 7.3 pF in all} 300 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CREF[6:0] model=cap_mim_m3_1 W=30 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 360 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {eighth unit to VDD, so inn follows a supply step at once, as OUT does} 300 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 100 0 0 {name=CREFV model=cap_mim_m3_1 W=30 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 70 0 0 {name=l31 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 360 130 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {wide low-Vt pair, small Vgs leaves the tail headroom} 560 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 0 0 0 {name=MA
W=240
L=0.15
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 600 0 0 1 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 640 30 0 0 {name=l8 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {matched to MA} 820 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=MB
W=240
L=0.15
nf=48
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l10 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 860 0 0 1 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 900 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {250 ohm between the sources, sized with R_D for full steer at 1.62 V. Each half is two units in parallel, the tail at the middle} 1080 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 0 0 0 {name=RDEG[3:0]
W=5.73
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l14 sig_type=std_logic lab=sa,sa,sb,sb}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2.4 mA tail, two units of 60 times the bias diode. At the middle of R_deg its noise is common mode} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MT[1:0]
W=180
L=0.5
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 190 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 220 0 1 {name=l18 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 120 250 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 220 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {300 ohm load, pole near 2 GHz on 150 fF, outputs 0.33 to 0.41 V below VDD} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 220 0 0 {name=RDA
W=5.73
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 190 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 250 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 600 220 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {matched to RDA} 820 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 220 0 0 {name=RDB
W=5.73
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 190 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 250 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 860 220 0 1 {name=l30 sig_type=std_logic lab=VSS}
