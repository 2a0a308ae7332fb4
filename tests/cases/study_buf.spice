* A stand-in for the kit's sg13g2_buf_1: a copy of A behind 2 k, so that the current into
* a pin's capacitance is continuous (a few ps time constant) and ngspice's samples follow it.
.subckt sg13g2_buf_1 X A VDD VSS
BX XI VSS V = V(A,VSS)
RX XI X 2k
.ends sg13g2_buf_1
