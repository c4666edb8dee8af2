* Soatia fingers: multi-finger devices against as many single-finger copies
.param vdd=1.8 vgate=0.7 vgate_lvt=0.6

vdd VDD 0 {vdd}
vgate gate 0 {vgate}
vgate_lvt gate_lvt 0 {vgate_lvt}

* W = 4 nf = 4 at L = 2, against four 1 um fingers
vm4 VDD d4 0
xm4 d4 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
vs4 VDD s4 0
xs4_1 s4 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_2 s4 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_3 s4 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_4 s4 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* W = 15 nf = 15 at L = 2, against fifteen 1 um fingers
vm15 VDD d15 0
xm15 d15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=15 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64
vs15 VDD s15 0
xs15_1 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_2 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_3 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_4 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_5 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_6 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_7 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_8 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_9 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_10 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_11 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_12 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_13 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_14 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs15_15 s15 gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* W = 100 nf = 20 low-Vt at L = 0.15 (the shape of the TIA's M1), against twenty 5 um fingers
vm20 VDD d20 0
xm20 d20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
vs20 VDD s20 0
xs20_1 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_2 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_3 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_4 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_5 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_6 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_7 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_8 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_9 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_10 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_11 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_12 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_13 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_14 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_15 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_16 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_17 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_18 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_19 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs20_20 s20 gate_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
op
let finger_ua = 1e6 * i(vs4) / 4
let ratio_4 = i(vm4) / i(vs4)
let ratio_15 = i(vm15) / i(vs15)
let ratio_20 = i(vm20) / i(vs20)
let finger_lvt_ua = 1e6 * i(vs20) / 20
let multi_4_ua = 1e6 * i(vm4)
let multi_15_ua = 1e6 * i(vm15)
let multi_20_ua = 1e6 * i(vm20)
print finger_ua multi_4_ua multi_15_ua finger_lvt_ua multi_20_ua
print ratio_4 ratio_15 ratio_20

* worst departure from an exact ratio, in percent
let error_4 = abs(ratio_4 - 1)
let error_15 = abs(ratio_15 - 1)
let error_20 = abs(ratio_20 - 1)
let error_low = (error_4 + error_15 + abs(error_4 - error_15)) / 2
let ratio_error_pct = 100 * (error_low + error_20 + abs(error_low - error_20)) / 2
print ratio_error_pct
.endc
.end
