v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_core: main and replica cascode shunt-feedback TIA} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p_IN lab=IN}
C {devices/iopin.sym} -200 -140 0 0 {name=p_FB lab=FB}
C {devices/opin.sym} -200 -120 0 0 {name=p_OUT lab=OUT}
C {devices/ipin.sym} -200 -100 0 0 {name=p_RIN lab=RIN}
C {devices/iopin.sym} -200 -80 0 0 {name=p_RFB lab=RFB}
C {devices/opin.sym} -200 -60 0 0 {name=p_ROUT lab=ROUT}
C {devices/ipin.sym} -200 -40 0 0 {name=p_VCAS lab=VCAS}
C {devices/ipin.sym} -200 -20 0 0 {name=p_VBP lab=VBP}
T {low Vt keeps IN near 0.76 V} 40 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1
W=100
L=0.15
nf=20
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
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {cascode, 90 um keeps M1 at 0.27 V or more at ff_hot} 300 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2
W=90
L=0.15
nf=18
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
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {about 1 mA, 24 fingers of the VBP diode, so M1 keeps its bias at 1.62 V} 560 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MP
W=96
L=0.25
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 0 0 1 {name=l10 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 640 30 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {load, 2 x 250 ohm, laid out ABBA with the replica} 820 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 0 0 0 {name=RL1
W=5.73
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 30 0 0 {name=l14 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 860 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {load segment} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 220 0 0 {name=RL2
W=5.73
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 190 0 0 {name=l16 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 100 250 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 80 220 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {feedback, 2 x 1.5 kohm, sets R_T and the I0 lift} 300 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 220 0 0 {name=RF1
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 190 0 0 {name=l19 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 360 250 0 0 {name=l20 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 340 220 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {feedback segment} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 220 0 0 {name=RF2
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 190 0 0 {name=l22 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 620 250 0 0 {name=l23 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 600 220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {replica of M1} 820 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 220 0 0 {name=M1R
W=100
L=0.15
nf=20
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
C {devices/lab_pin.sym} 900 190 0 0 {name=l25 sig_type=std_logic lab=n1r}
C {devices/lab_pin.sym} 860 220 0 1 {name=l26 sig_type=std_logic lab=RIN}
C {devices/lab_pin.sym} 900 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {replica of M2} 40 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=M2R
W=90
L=0.15
nf=18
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
C {devices/lab_pin.sym} 120 410 0 0 {name=l29 sig_type=std_logic lab=ROUT}
C {devices/lab_pin.sym} 80 440 0 1 {name=l30 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 120 470 0 0 {name=l31 sig_type=std_logic lab=n1r}
C {devices/lab_pin.sym} 120 440 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {replica of MP} 300 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MPR
W=96
L=0.25
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 410 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 440 0 1 {name=l34 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 380 470 0 0 {name=l35 sig_type=std_logic lab=ROUT}
C {devices/lab_pin.sym} 380 440 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {load, 2 x 250 ohm, laid out ABBA with the replica} 560 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 440 0 0 {name=RLR1
W=5.73
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 410 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 470 0 0 {name=l38 sig_type=std_logic lab=nlr}
C {devices/lab_pin.sym} 600 440 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {load segment} 820 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 440 0 0 {name=RLR2
W=5.73
L=3.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 410 0 0 {name=l40 sig_type=std_logic lab=nlr}
C {devices/lab_pin.sym} 880 470 0 0 {name=l41 sig_type=std_logic lab=ROUT}
C {devices/lab_pin.sym} 860 440 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {feedback, 2 x 1.5 kohm, sets R_T and the I0 lift} 40 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 660 0 0 {name=RFR1
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 630 0 0 {name=l43 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 100 690 0 0 {name=l44 sig_type=std_logic lab=nfr}
C {devices/lab_pin.sym} 80 660 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {feedback segment} 300 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 660 0 0 {name=RFR2
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 630 0 0 {name=l46 sig_type=std_logic lab=nfr}
C {devices/lab_pin.sym} 360 690 0 0 {name=l47 sig_type=std_logic lab=RIN}
C {devices/lab_pin.sym} 340 660 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {250 fF photodiode dummy, so both loops match} 560 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 660 0 0 {name=CD model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l49 sig_type=std_logic lab=RIN}
C {devices/lab_pin.sym} 620 690 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {VBP filter, 200 kohm in four straight segments} 820 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 660 0 0 {name=RB1
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 630 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 880 690 0 0 {name=l52 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 860 660 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {VBP filter segment} 40 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 880 0 0 {name=RB2
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 850 0 0 {name=l54 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 100 910 0 0 {name=l55 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 80 880 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {VBP filter segment} 300 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 880 0 0 {name=RB3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 850 0 0 {name=l57 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 360 910 0 0 {name=l58 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 340 880 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {VBP filter segment} 560 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 880 0 0 {name=RB4
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 850 0 0 {name=l60 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 620 910 0 0 {name=l61 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 600 880 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {VBP filter, 2 pF to VDD, 0.4 MHz} 820 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 880 0 0 {name=CB model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 850 0 0 {name=l63 sig_type=std_logic lab=vbpf}
C {devices/lab_pin.sym} 880 910 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {lift, 5 x 1.5 kohm to VSS, carries I0 off the sink, laid out beside R_f} 40 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1100 0 0 {name=RLIFT1
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l100 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l101 sig_type=std_logic lab=nlift1}
C {devices/lab_pin.sym} 80 1100 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {lift segment} 300 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1100 0 0 {name=RLIFT2
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l103 sig_type=std_logic lab=nlift1}
C {devices/lab_pin.sym} 360 1130 0 0 {name=l104 sig_type=std_logic lab=nlift2}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {lift segment} 560 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1100 0 0 {name=RLIFT3
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l106 sig_type=std_logic lab=nlift2}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l107 sig_type=std_logic lab=nlift3}
C {devices/lab_pin.sym} 600 1100 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {lift segment} 820 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 1100 0 0 {name=RLIFT4
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 1070 0 0 {name=l109 sig_type=std_logic lab=nlift3}
C {devices/lab_pin.sym} 880 1130 0 0 {name=l110 sig_type=std_logic lab=nlift4}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {lift segment} 1080 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1100 0 0 {name=RLIFT5
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 1070 0 0 {name=l112 sig_type=std_logic lab=nlift4}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {replica lift, matched to the main one} 40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1320 0 0 {name=RLIFTR1
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 1290 0 0 {name=l115 sig_type=std_logic lab=RIN}
C {devices/lab_pin.sym} 100 1350 0 0 {name=l116 sig_type=std_logic lab=nliftr1}
C {devices/lab_pin.sym} 80 1320 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {lift segment} 300 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1320 0 0 {name=RLIFTR2
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1290 0 0 {name=l118 sig_type=std_logic lab=nliftr1}
C {devices/lab_pin.sym} 360 1350 0 0 {name=l119 sig_type=std_logic lab=nliftr2}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {lift segment} 560 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1320 0 0 {name=RLIFTR3
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1290 0 0 {name=l121 sig_type=std_logic lab=nliftr2}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l122 sig_type=std_logic lab=nliftr3}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {lift segment} 820 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 1320 0 0 {name=RLIFTR4
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 1290 0 0 {name=l124 sig_type=std_logic lab=nliftr3}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l125 sig_type=std_logic lab=nliftr4}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {lift segment} 1080 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1320 0 0 {name=RLIFTR5
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1140 1290 0 0 {name=l127 sig_type=std_logic lab=nliftr4}
C {devices/lab_pin.sym} 1140 1350 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 1320 0 1 {name=l129 sig_type=std_logic lab=VSS}
