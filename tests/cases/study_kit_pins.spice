* A stand-in for the kit's sg13g2_and2_1 made of ideal elements whose current flows in fixed
* resistive paths. X switches at 0.6 V of min(A, B), as a source to VSS behind 10 k. Behind
* the driver's 2 k, 3 k from A to VSS draws 300 uA into A while A is high, and 10 k from VDD
* to VSS draws 150 uA while B is high.
.subckt sg13g2_and2_1 X A B VDD VSS
BX XI VSS V = V(VDD,VSS) / (1 + exp(40 * (0.6 - min(V(A,VSS), V(B,VSS)))))
RX XI X 10k
RA A VSS 3k
SB VDD VSS B VSS fake_kit_b
.model fake_kit_b sw vt=0.75 vh=0.01 ron=10k roff=1e12
.ends sg13g2_and2_1
