* sg13g2_buf_1 with a third supply port.
.subckt sg13g2_buf_1 X A VDD VSS VNW
.ends sg13g2_buf_1
