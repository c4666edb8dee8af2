* cut-down run netlist for the noise split: R_f and lift chains in the core, a sink of two units and
* one fine unit, and a post-amplifier with two tails
.subckt tia_core VDD VSS IN FB OUT RIN RFB ROUT VCAS VBP
X1 IN na VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X2 na FB VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X3 IN nb VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X4 nb VSS VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X5 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X6 RIN nc VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X7 VSS nc VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X8 RIN nd VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X9 nd RFB VSS sky130_fd_pr__res_high_po_1p41 l=5.3
X10 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends
.subckt offset_loop VDD VSS OUTP OUTN IN RIN VI0 VLOOP TEST
XMS1 IN vunit ns VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMS2 IN vunit ns VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1
XRS1 VSS ns VSS sky130_fd_pr__res_high_po W=5.73 L=10.2 mult=1 m=1
XMSR1 RIN VI0 nsr VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1
XRSR1 nsr1 nsr VSS sky130_fd_pr__res_high_po W=5.73 L=10.2 mult=1 m=1
XRSR2 VSS nsr1 VSS sky130_fd_pr__res_high_po W=5.73 L=10.2 mult=1 m=1
XMF1 IN vfine nfs VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
XRF1 VSS nfs VSS sky130_fd_pr__res_high_po W=0.35 L=39 mult=1 m=1
XMHP VSS VSINK vfine vfine sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
XMN4 VSINK m VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
.ends
.subckt postamp VDD VSS IN REF OUTP OUTN VTAIL
XMA OUTP IN sa VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=240 nf=48
XMB OUTN inn sb VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=240 nf=48
XMTA sa VTAIL VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=180 nf=36
XMTB sb VTAIL VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=180 nf=36
XRDEG sb sa VSS sky130_fd_pr__res_high_po w=5.73 l=3.2 mult=1 m=1
.ends
