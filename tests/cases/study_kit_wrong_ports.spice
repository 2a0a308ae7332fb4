* sg13g2_and2_1 with an output named Y instead of X.
.subckt sg13g2_and2_1 Y A B VDD VSS
.ends sg13g2_and2_1
