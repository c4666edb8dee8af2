v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p7 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p8 lab=INP}
C {devices/ipin.sym} -400 -480 0 0 {name=p9 lab=INN}
C {devices/ipin.sym} -400 -440 0 0 {name=p10 lab=CLK}
C {devices/opin.sym} -400 -400 0 0 {name=p11 lab=Q}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MINP
L=0.5
W=12
nf=2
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=PAIRP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {native pair for 0.55 V inputs, 6 um2 for offset} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 420 0 0 0 {name=MINN
L=0.5
W=12
nf=2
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
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=PAIRN}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=innr}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matches MINP} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MCASP
L=0.15
W=2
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
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=CASG}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=PAIRP}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {cascode, isolates the native pair at high common mode} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MCASN
L=0.15
W=2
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
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=CASG}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=PAIRN}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches MCASP} 1410 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MTAIL
L=2
W=0.42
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
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=LOWCM}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {long tail, slow slew keeps kickback near 2 mV} 1830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MHIP
L=0.6
W=3
nf=1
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
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=TAILH}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {low-Vt pair, decides up to 1.82 V inputs} 2250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MHIN
L=0.6
W=3
nf=1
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=innr}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=TAILH}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches MHIP} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MTAILH
L=1
W=0.42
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
C {devices/lab_pin.sym} 440 170 0 1 {name=l29 sig_type=std_logic lab=TAILH}
C {devices/lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {tail of the low-Vt pair} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=MLATN1
L=0.25
W=2
nf=1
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
C {devices/lab_pin.sym} 860 170 0 1 {name=l33 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 860 230 0 1 {name=l35 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 860 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {low-Vt, engages before the drains fall far} 990 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 200 0 0 {name=MLATN2
L=0.25
W=2
nf=1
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
C {devices/lab_pin.sym} 1280 170 0 1 {name=l37 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l38 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l39 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matches MLATN1} 1410 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 200 0 0 {name=MLATP1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l42 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l43 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {low-Vt, regenerates at 1.62 V} 1830 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=MLATP2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l47 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {matches MLATP1} 2250 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPRE1
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {precharge, settles well inside 20 ns} 150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MPRE2
L=0.15
W=1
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
C {devices/lab_pin.sym} 440 370 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 400 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 430 0 1 {name=l55 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 440 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {matches MPRE1} 570 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MPRE3
L=0.15
W=1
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
C {devices/lab_pin.sym} 860 370 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 860 430 0 1 {name=l59 sig_type=std_logic lab=DRAINP}
C {devices/lab_pin.sym} 860 400 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {precharge of the pair drain, clears history} 990 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=MPRE4
L=0.15
W=1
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
C {devices/lab_pin.sym} 1280 370 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l62 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l63 sig_type=std_logic lab=DRAINN}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {matches MPRE3} 1410 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MCKP
L=0.15
W=1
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
C {devices/lab_pin.sym} 1700 370 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l67 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {clock inverter} 1830 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MCKN
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 2120 370 0 1 {name=l69 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {clock inverter} 2250 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MGP1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 sig_type=std_logic lab=CASG}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {keeps the cascodes on while idle} 150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 600 0 0 {name=MGP2
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 570 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 600 0 0 {name=l78 sig_type=std_logic lab=innr}
C {devices/lab_pin.sym} 440 630 0 1 {name=l79 sig_type=std_logic lab=CASG}
C {devices/lab_pin.sym} 440 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {ratio to MGN1 sets the handover near 1 V} 570 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=MGN1
L=0.15
W=1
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
C {devices/lab_pin.sym} 860 570 0 1 {name=l81 sig_type=std_logic lab=CASG}
C {devices/lab_pin.sym} 820 600 0 0 {name=l82 sig_type=std_logic lab=innr}
C {devices/lab_pin.sym} 860 630 0 1 {name=l83 sig_type=std_logic lab=CASX}
C {devices/lab_pin.sym} 860 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {ratio to MGP2 sets the handover near 1 V} 990 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=MGN2
L=0.15
W=1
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
C {devices/lab_pin.sym} 1280 570 0 1 {name=l85 sig_type=std_logic lab=CASX}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l86 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {no current while idle} 1410 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=MLP1
L=0.15
W=1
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
C {devices/lab_pin.sym} 1700 570 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l90 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l91 sig_type=std_logic lab=LOWX}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {no current while idle} 1830 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=MLP2
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l93 sig_type=std_logic lab=LOWX}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 sig_type=std_logic lab=innr}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l95 sig_type=std_logic lab=LOWCM}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {matches MGP2} 2250 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MLN1
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 sig_type=std_logic lab=LOWCM}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=innr}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {matches MGN1} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MLN2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 440 770 0 1 {name=l101 sig_type=std_logic lab=LOWCM}
C {devices/lab_pin.sym} 400 800 0 0 {name=l102 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 440 830 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {holds the native tail off while idle} 570 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MBP1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 860 770 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 800 0 0 {name=l106 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 860 830 0 1 {name=l107 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 860 800 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {minimum, equal load on SETB and RESETB} 990 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MBN1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1280 770 0 1 {name=l109 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l110 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {minimum} 1410 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=MBP2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1700 770 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l114 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l115 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {matches MBP1} 1830 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MBN2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2120 770 0 1 {name=l117 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l118 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {matches MBN1} 2250 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MBP3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {minimum} 150 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MBN3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 440 970 0 1 {name=l125 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l126 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {minimum} 570 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MBP4
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 860 970 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l130 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l131 sig_type=std_logic lab=RESETN}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {minimum} 990 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=MBN4
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1280 970 0 1 {name=l133 sig_type=std_logic lab=RESETN}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l134 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {minimum} 1410 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1000 0 0 {name=MSP1
L=0.15
W=1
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
C {devices/lab_pin.sym} 1700 970 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l138 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l139 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {drives one kit buffer input} 1830 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MSP2
L=0.15
W=1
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
C {devices/lab_pin.sym} 2120 970 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l142 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l143 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {drives one kit buffer input} 2250 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSN1
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 sig_type=std_logic lab=SETN}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 sig_type=std_logic lab=SETX}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {stacked pull-down} 150 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MSN2
L=0.15
W=1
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
C {devices/lab_pin.sym} 440 1170 0 1 {name=l149 sig_type=std_logic lab=SETX}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l150 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {stacked pull-down} 570 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MRP1
L=0.15
W=1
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
C {devices/lab_pin.sym} 860 1170 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l154 sig_type=std_logic lab=RESETN}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l155 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {matches MSP1} 990 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=MRP2
L=0.15
W=1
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
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l158 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l159 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {matches MSP2} 1410 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1200 0 0 {name=MRN1
L=0.15
W=1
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
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l161 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l162 sig_type=std_logic lab=RESETN}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l163 sig_type=std_logic lab=RESETX}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {matches MSN1} 1830 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MRN2
L=0.15
W=1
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
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l165 sig_type=std_logic lab=RESETX}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l166 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {matches MSN2} 2250 1190 0 0 0.2 0.2 {}
T {the post-amplifier load shape, so the threshold side kicks back as OUTP does} 40 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1540 0 0 {name=RTH
W=5.73
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 1510 0 0 {name=l501 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 100 1570 0 0 {name=l502 sig_type=std_logic lab=innr}
C {devices/lab_pin.sym} 80 1540 0 1 {name=l503 sig_type=std_logic lab=VSS}
