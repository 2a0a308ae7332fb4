* A stand-in for sdmlp_and2_1 made of ideal elements whose current flows in fixed resistive
* paths, part of it through the input pins, so that the bench's variance has an exact value.
* Y and Y_N switch at 0.6 V of their function's pins, as sources to VSS behind 10 k, so
* they draw nothing from VDD. Behind the driver's 2 k the paths draw
*   A high       4 k from A to VSS                                250 uA into A
*   A_N high     10 k from A_N to VSS                             125 uA into A_N
*   B high       7.5 k from VDD to VSS                            200 uA from VDD
*   A high while the B pair is still low, 6 k from VDD to VSS     250 uA from VDD
* The last path never conducts when the pairs arrive together, only when A arrives first.
.subckt sdmlp_and2_1 A A_N B B_N Y Y_N VDD VSS
BY YI VSS V = V(VDD,VSS) / (1 + exp(40 * (0.6 - min(V(A,VSS), V(B,VSS)))))
BYN YI_N VSS V = V(VDD,VSS) / (1 + exp(40 * (0.6 - min(max(V(A_N,VSS), V(B_N,VSS)),
+ min(max(V(A,VSS), V(A_N,VSS)), max(V(B,VSS), V(B_N,VSS)))))))
RY YI Y 10k
RYN YI_N Y_N 10k
RA A VSS 4k
RAN A_N VSS 10k
SB VDD VSS B VSS fake_b
BW W VSS V = min(V(A,VSS), V(VDD,VSS) - max(V(B,VSS), V(B_N,VSS)))
SW VDD VSS W VSS fake_a_first
.model fake_b sw vt=0.75 vh=0.01 ron=7.5k roff=1e12
.model fake_a_first sw vt=0.75 vh=0.01 ron=6k roff=1e12
.ends sdmlp_and2_1
