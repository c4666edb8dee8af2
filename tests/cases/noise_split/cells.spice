* cut-down run netlist for the noise split: R_f and lift chains in the core, a sink of two units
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
XMS1 IN VSINK ns VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMS2 IN VSINK ns VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1
XRS1 VSS ns VSS sky130_fd_pr__res_high_po W=5.73 L=10.2 mult=1 m=1
XMSR1 RIN VI0 nsr VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1
XRSR1 nsr1 nsr VSS sky130_fd_pr__res_high_po W=5.73 L=10.2 mult=1 m=1
XRSR2 VSS nsr1 VSS sky130_fd_pr__res_high_po W=5.73 L=10.2 mult=1 m=1
XMN4 VSINK m VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1
.ends
