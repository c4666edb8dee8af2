* Estimated wire loads of the undrawn blocks
* Each block's routing to its neighbours, as capacitance to VSS. An instance is
* dropped from soatia_afe once its block is drawn and extracted.

* OUTP and OUTN reach the next stage, the loop filter and the comparators
.subckt wires_postamp VSS OUTP OUTN VTAIL
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f
cw_vtail VTAIL VSS 10f
.ends

.subckt wires_offset_loop VSS VI0 VLOOP
cw_vi0 VI0 VSS 10f
cw_vloop VLOOP VSS 10f
.ends

.subckt wires_strongarm VSS VTH CLK QP QN
cw_vth VTH VSS 10f
cw_clk CLK VSS 10f
cw_qp QP VSS 5f
cw_qn QN VSS 5f
.ends
