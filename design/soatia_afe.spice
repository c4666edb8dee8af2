* Soatia receiver front end: leaf blocks, digital input buffers and estimated wire loads

* Receiver with its loop-break points as ports. FB and RFB are the output ends of the
* two feedback resistors and SINK is the offset loop's sink drain; soatia_afe ties them,
* and the loop-gain benches put a probe in each.
.subckt soatia_front VDD VSS IN IREF OUTP OUTN TEST D0 D1 D2 D3 STROBE VTH CMPP CMPN
+ OUT FB ROUT RFB SINK

* digital inputs
xbuf_test TEST VSS VSS VDD VDD test_i sky130_fd_sc_hd__buf_2
xbuf_d0 D0 VSS VSS VDD VDD d0_i sky130_fd_sc_hd__buf_2
xbuf_d1 D1 VSS VSS VDD VDD d1_i sky130_fd_sc_hd__buf_2
xbuf_d2 D2 VSS VSS VDD VDD d2_i sky130_fd_sc_hd__buf_2
xbuf_d3 D3 VSS VSS VDD VDD d3_i sky130_fd_sc_hd__buf_2
xbuf_strobe STROBE VSS VSS VDD VDD strobe_i sky130_fd_sc_hd__buf_2

* comparators clock only in test mode
xclk_gate strobe_i test_i VSS VSS VDD VDD clk_cmp sky130_fd_sc_hd__and2_1

* analog blocks
xbias VDD VSS IREF test_i vcas vtail vloop vi0 IN idac vbp bias
xtia VDD VSS IN FB OUT rin RFB ROUT vcas vbp tia_core
xpostamp VDD VSS OUT ROUT OUTP OUTN vtail postamp
xloop VDD VSS OUTP OUTN SINK rin vi0 vloop test_i offset_loop
xdac VDD VSS IN test_i d0_i d1_i d2_i d3_i idac test_dac
xcmpp VDD VSS OUTP VTH clk_cmp cmpp_i strongarm
xcmpn VDD VSS OUTN VTH clk_cmp cmpn_i strongarm

* decisions out
xbuf_cmpp cmpp_i VSS VSS VDD VDD CMPP sky130_fd_sc_hd__buf_2
xbuf_cmpn cmpn_i VSS VSS VDD VDD CMPN sky130_fd_sc_hd__buf_2

* estimated wire loads of the blocks not drawn yet; tia_core comes extracted
xwires_postamp VSS OUTP OUTN vtail wires_postamp
xwires_loop VSS vi0 vloop wires_offset_loop
xwires_cmp VSS VTH clk_cmp cmpp_i cmpn_i wires_strongarm
.ends

.subckt soatia_afe VDD VSS IN IREF OUTP OUTN TEST D0 D1 D2 D3 STROBE VTH CMPP CMPN
xfront VDD VSS IN IREF OUTP OUTN TEST D0 D1 D2 D3 STROBE VTH CMPP CMPN
+ out out rout rout IN soatia_front
.ends

.include wire_loads.spice
