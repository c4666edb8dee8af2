v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirrors from the 20 uA reference} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p_IREF lab=IREF}
C {devices/ipin.sym} -200 -140 0 0 {name=p_TEST lab=TEST}
C {devices/opin.sym} -200 -120 0 0 {name=p_VCAS lab=VCAS}
C {devices/opin.sym} -200 -100 0 0 {name=p_VTAIL lab=VTAIL}
C {devices/opin.sym} -200 -80 0 0 {name=p_VLOOP lab=VLOOP}
C {devices/opin.sym} -200 -60 0 0 {name=p_VI0 lab=VI0}
C {devices/iopin.sym} -200 -40 0 0 {name=p_ITEST lab=ITEST}
C {devices/iopin.sym} -200 -20 0 0 {name=p_IDAC lab=IDAC}
T {reference diode, four 5 uA units at L = 8, long for supply rejection} 40 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN0_1
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {matched unit} 300 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MN0_2
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matched unit} 560 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MN0_3
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 600 0 0 1 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matched unit} 820 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MN0_4
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 860 0 0 1 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 900 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {20 uA to the PMOS master} 1080 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MN1_1
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l17 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matched unit} 1340 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN1_2
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {matched unit} 1600 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 0 {name=MN1_3
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l25 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l26 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matched unit} 1860 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MN1_4
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l29 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {PMOS master, eight 2.5 uA units} 40 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 220 0 0 {name=MP0_1
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 120 190 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 220 0 1 {name=l34 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 120 250 0 0 {name=l35 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 120 220 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {matched unit} 300 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=MP0_2
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 380 190 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 220 0 1 {name=l38 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 380 250 0 0 {name=l39 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 380 220 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {matched unit} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 220 0 0 {name=MP0_3
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 640 190 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 220 0 1 {name=l42 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 640 250 0 0 {name=l43 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 640 220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {matched unit} 820 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 220 0 0 {name=MP0_4
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 900 190 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 220 0 1 {name=l46 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 900 250 0 0 {name=l47 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 900 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {matched unit} 1080 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 220 0 0 {name=MP0_5
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1160 190 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l50 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1160 250 0 0 {name=l51 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1160 220 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {matched unit} 1340 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=MP0_6
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1420 190 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 220 0 1 {name=l54 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l55 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {matched unit} 1600 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 220 0 0 {name=MP0_7
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1680 190 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 220 0 1 {name=l58 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l59 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {matched unit} 1860 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 220 0 0 {name=MP0_8
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1940 190 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l62 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l63 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1940 220 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {20 uA to the tail diode} 40 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=MPT_1
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 120 410 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 440 0 1 {name=l66 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 120 470 0 0 {name=l67 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 120 440 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {matched unit} 300 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MPT_2
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 380 410 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 440 0 1 {name=l70 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 380 470 0 0 {name=l71 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 380 440 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {matched unit} 560 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=MPT_3
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 640 410 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 440 0 1 {name=l74 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 640 470 0 0 {name=l75 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 640 440 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {matched unit} 820 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 440 0 0 {name=MPT_4
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 900 410 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 440 0 1 {name=l78 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 900 470 0 0 {name=l79 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 900 440 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {matched unit} 1080 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 440 0 0 {name=MPT_5
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1160 410 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 440 0 1 {name=l82 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1160 470 0 0 {name=l83 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 1160 440 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {matched unit} 1340 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=MPT_6
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1420 410 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l86 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l87 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {matched unit} 1600 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 440 0 0 {name=MPT_7
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1680 410 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 440 0 1 {name=l90 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1680 470 0 0 {name=l91 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {matched unit} 1860 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 440 0 0 {name=MPT_8
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1940 410 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 440 0 1 {name=l94 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1940 470 0 0 {name=l95 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 1940 440 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {tail diode, post-amp tails are 60 of it} 40 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MNT
W=3
L=0.5
nf=1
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
C {devices/lab_pin.sym} 120 630 0 0 {name=l97 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 80 660 0 1 {name=l98 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 120 690 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 660 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {20 uA for the cascode gate} 300 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=MPC_1
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 380 630 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 660 0 1 {name=l102 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 380 690 0 0 {name=l103 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 380 660 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {matched unit} 560 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 660 0 0 {name=MPC_2
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 640 630 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 660 0 1 {name=l106 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 640 690 0 0 {name=l107 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 640 660 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {matched unit} 820 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 660 0 0 {name=MPC_3
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 900 630 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 660 0 1 {name=l110 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 900 690 0 0 {name=l111 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 900 660 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {matched unit} 1080 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 660 0 0 {name=MPC_4
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1160 630 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l114 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1160 690 0 0 {name=l115 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1160 660 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {matched unit} 1340 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=MPC_5
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1420 630 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l118 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l119 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {matched unit} 1600 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 660 0 0 {name=MPC_6
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1680 630 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 660 0 1 {name=l122 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l123 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1680 660 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {matched unit} 1860 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 660 0 0 {name=MPC_7
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1940 630 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 660 0 1 {name=l126 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1940 690 0 0 {name=l127 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1940 660 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {matched unit} 40 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 880 0 0 {name=MPC_8
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 120 850 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 880 0 1 {name=l130 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 120 910 0 0 {name=l131 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 120 880 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {28 kohm lifts VCAS to keep M1 at 0.3 V} 300 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 880 0 0 {name=RC
W=0.35
L=26
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 850 0 0 {name=l133 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 360 910 0 0 {name=l134 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 340 880 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {one cascode finger, tracks its Vgs} 560 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MNC
W=5
L=0.15
nf=1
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
C {devices/lab_pin.sym} 640 850 0 0 {name=l136 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 600 880 0 1 {name=l137 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 640 910 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 880 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {20 uA into the two I_s units} 820 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 880 0 0 {name=MPI_1
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 900 850 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 880 0 1 {name=l141 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 900 910 0 0 {name=l142 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 900 880 0 0 {name=l143 sig_type=std_logic lab=VDD}
T {matched unit} 1080 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 880 0 0 {name=MPI_2
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1160 850 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 880 0 1 {name=l145 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1160 910 0 0 {name=l146 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 1160 880 0 0 {name=l147 sig_type=std_logic lab=VDD}
T {matched unit} 1340 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 880 0 0 {name=MPI_3
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1420 850 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 880 0 1 {name=l149 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l150 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l151 sig_type=std_logic lab=VDD}
T {matched unit} 1600 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 880 0 0 {name=MPI_4
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1680 850 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 880 0 1 {name=l153 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l154 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 1680 880 0 0 {name=l155 sig_type=std_logic lab=VDD}
T {matched unit} 1860 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 880 0 0 {name=MPI_5
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 1940 850 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 880 0 1 {name=l157 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1940 910 0 0 {name=l158 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 1940 880 0 0 {name=l159 sig_type=std_logic lab=VDD}
T {matched unit} 40 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=MPI_6
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 120 1070 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1100 0 1 {name=l161 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l162 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l163 sig_type=std_logic lab=VDD}
T {matched unit} 300 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=MPI_7
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 380 1070 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l165 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l166 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l167 sig_type=std_logic lab=VDD}
T {matched unit} 560 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1100 0 0 {name=MPI_8
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 640 1070 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1100 0 1 {name=l169 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 640 1130 0 0 {name=l170 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {two units like MSR1, 10 uA each, set VI0 for I_s} 1860 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1100 0 0 {name=MNI_1
W=5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 1940 1070 0 0 {name=l188 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 1900 1100 0 1 {name=l189 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 1940 1130 0 0 {name=l190 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 1940 1100 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {matched unit} 40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1320 0 0 {name=MNI_2
W=5
L=0.5
nf=1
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
C {devices/lab_pin.sym} 120 1290 0 0 {name=l192 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 80 1320 0 1 {name=l193 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 120 1350 0 0 {name=l194 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 120 1320 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {shared by the two units, as MSR1 sees its two segments} 300 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1320 0 0 {name=RNI
W=5.73
L=10.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 1290 0 0 {name=l196 sig_type=std_logic lab=ni}
C {devices/lab_pin.sym} 360 1350 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {fifteen units of MN0, the 75 uA test offset} 560 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1320 0 0 {name=MNO_1
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 640 1290 0 0 {name=l199 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l200 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 1350 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1320 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {matched unit} 820 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1320 0 0 {name=MNO_2
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 900 1290 0 0 {name=l203 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l204 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 900 1350 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1320 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {matched unit} 1080 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1320 0 0 {name=MNO_3
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1160 1290 0 0 {name=l207 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1120 1320 0 1 {name=l208 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 1350 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1320 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {matched unit} 1340 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1320 0 0 {name=MNO_4
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1420 1290 0 0 {name=l211 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1380 1320 0 1 {name=l212 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {matched unit} 1600 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1320 0 0 {name=MNO_5
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1680 1290 0 0 {name=l215 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1640 1320 0 1 {name=l216 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 1350 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1320 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {matched unit} 1860 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1320 0 0 {name=MNO_6
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1940 1290 0 0 {name=l219 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1900 1320 0 1 {name=l220 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1940 1350 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 1320 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {matched unit} 40 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1540 0 0 {name=MNO_7
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 120 1510 0 0 {name=l223 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 80 1540 0 1 {name=l224 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1540 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {matched unit} 300 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=MNO_8
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 380 1510 0 0 {name=l227 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l228 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l230 sig_type=std_logic lab=VSS}
T {matched unit} 560 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1540 0 0 {name=MNO_9
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 640 1510 0 0 {name=l231 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 600 1540 0 1 {name=l232 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 640 1570 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1540 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {matched unit} 820 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1540 0 0 {name=MNO_10
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 900 1510 0 0 {name=l235 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l236 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1540 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {matched unit} 1080 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1540 0 0 {name=MNO_11
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1160 1510 0 0 {name=l239 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1120 1540 0 1 {name=l240 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 1570 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1540 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {matched unit} 1340 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1540 0 0 {name=MNO_12
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1420 1510 0 0 {name=l243 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1380 1540 0 1 {name=l244 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {matched unit} 1600 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1540 0 0 {name=MNO_13
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1680 1510 0 0 {name=l247 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1640 1540 0 1 {name=l248 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 1570 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1540 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {matched unit} 1860 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1540 0 0 {name=MNO_14
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1940 1510 0 0 {name=l251 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 1900 1540 0 1 {name=l252 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1940 1570 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 1540 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {matched unit} 40 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1760 0 0 {name=MNO_15
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 120 1730 0 0 {name=l255 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 80 1760 0 1 {name=l256 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 1790 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1760 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {test offset into IN only in TEST} 300 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=MNOS
W=2
L=0.15
nf=1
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
C {devices/lab_pin.sym} 380 1730 0 0 {name=l259 sig_type=std_logic lab=ITEST}
C {devices/lab_pin.sym} 340 1760 0 1 {name=l260 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 380 1790 0 0 {name=l261 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {one unit, 2.5 uA} 560 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1760 0 0 {name=MPL
W=1
L=2
nf=1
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
C {devices/lab_pin.sym} 640 1730 0 0 {name=l263 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1760 0 1 {name=l264 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 640 1790 0 0 {name=l265 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 640 1760 0 0 {name=l266 sig_type=std_logic lab=VDD}
T {loop tail diode} 820 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1760 0 0 {name=MNL
W=2
L=4
nf=1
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
C {devices/lab_pin.sym} 900 1730 0 0 {name=l267 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 860 1760 0 1 {name=l268 sig_type=std_logic lab=VLOOP}
C {devices/lab_pin.sym} 900 1790 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1760 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {two units of MN0, 10 uA DAC bias sets the LSB} 1080 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1760 0 0 {name=MND_1
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1160 1730 0 0 {name=l271 sig_type=std_logic lab=ndc}
C {devices/lab_pin.sym} 1120 1760 0 1 {name=l272 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1160 1790 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1760 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {matched unit} 1340 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1760 0 0 {name=MND_2
W=4
L=8
nf=1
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
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l275 sig_type=std_logic lab=ndc}
C {devices/lab_pin.sym} 1380 1760 0 1 {name=l276 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1420 1790 0 0 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {DAC bias only in TEST} 1600 1685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1760 0 0 {name=MNDS
W=2
L=0.15
nf=1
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
C {devices/lab_pin.sym} 1680 1730 0 0 {name=l279 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 1640 1760 0 1 {name=l280 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1680 1790 0 0 {name=l281 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1680 1760 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {devices/opin.sym} -200 0 0 0 {name=p_VBP lab=VBP}
T {ten 4 um fingers of the reference unit, 50 uA} 40 2565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2640 0 0 {name=MNB
W=40
L=8
nf=10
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
C {devices/lab_pin.sym} 120 2610 0 0 {name=l5001 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 80 2640 0 1 {name=l5002 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 120 2670 0 0 {name=l5003 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 2640 0 0 {name=l5004 sig_type=std_logic lab=VSS}
T {one finger of the TIA load sources} 300 2565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2640 0 0 {name=MPB
W=4
L=0.25
nf=1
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
C {devices/lab_pin.sym} 380 2610 0 0 {name=l5005 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 2640 0 1 {name=l5006 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 2670 0 0 {name=l5007 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 2640 0 0 {name=l5008 sig_type=std_logic lab=VDD}
T {VI0 filter, 100 kohm} 40 2785 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 2860 0 0 {name=RVI0
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 2830 0 0 {name=l5101 sig_type=std_logic lab=vi0d}
C {devices/lab_pin.sym} 100 2890 0 0 {name=l5102 sig_type=std_logic lab=VI0}
C {devices/lab_pin.sym} 80 2860 0 1 {name=l5103 sig_type=std_logic lab=VSS}
T {VI0 filter, 4 pF, 400 kHz, keeps the diode noise off RIN and lets I0 settle in 2 us} 300 2785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 2860 0 0 {name=CVI0 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 2830 0 0 {name=l5104 sig_type=std_logic lab=VI0}
C {devices/lab_pin.sym} 360 2890 0 0 {name=l5105 sig_type=std_logic lab=VSS}
T {native cascode on VCAS, holds the DAC mirror near its reference V_DS at the fast corners} 40 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 100 3080 0 0 {name=MNDC
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 3050 0 0 {name=l5201 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 80 3080 0 1 {name=l5202 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 120 3110 0 0 {name=l5203 sig_type=std_logic lab=ndc}
C {devices/lab_pin.sym} 120 3080 0 0 {name=l5204 sig_type=std_logic lab=VSS}
T {VCAS filter, 1.8 pF with RC and MNC near 3 MHz, so the cascode gate adds no noise in band} 300 3005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 3080 0 0 {name=CVCAS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 3050 0 0 {name=l5301 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 360 3110 0 0 {name=l5302 sig_type=std_logic lab=VSS}
