* A stand-in for sdmlp_and2_1 made of ideal elements, for the study bench's tests.
* X is Y's function and X_N is Y_N's: each rises when the last pair arrives and falls
* when the first pair leaves. An ideal switch charges each output from VDD while its
* function is above 0.76 V, and another discharges it to VSS while it is below 0.74 V,
* so with the bench's 5 fF load each output is an RC of known time constant:
*   Y    5.0 k * (15 fF + 5 fF) = 100 ps
*   Y_N  7.8 k * (15 fF + 5 fF) = 156 ps
* Every output charge draws C * VDD^2 = 20 fF * 1.5 V^2 = 45 fJ from VDD, and each input
* pin carries 2 fF to VSS. Z and Z_N invert X and X_N (gain -1 at 0.648 V and 0.852 V),
* so that the levels bench can run on the same cell.
.subckt sdmlp_and2_1 A A_N B B_N Y Y_N VDD VSS
BX XI VSS V = min(V(A,VSS), V(B,VSS))
BXN XI_N VSS V = min(max(V(A_N,VSS), V(B_N,VSS)), min(max(V(A,VSS), V(A_N,VSS)), max(V(B,VSS), V(B_N,VSS))))
RX XI X 1k
RXN XI_N X_N 1k
BZ Z VSS V = 1.5 / (1 + exp(40 * (V(X,VSS) - 0.75)))
BZN Z_N VSS V = 1.5 / (1 + exp(40 * (V(X_N,VSS) - 0.75)))
SUP VDD Y X VSS fake_up_y
SDN Y VSS VSS X fake_down_y
SUPN VDD Y_N X_N VSS fake_up_yn
SDNN Y_N VSS VSS X_N fake_down_yn
CY Y VSS 15f
CYN Y_N VSS 15f
CA A VSS 2f
CAN A_N VSS 2f
CB B VSS 2f
CBN B_N VSS 2f
.model fake_up_y sw vt=0.75 vh=0.01 ron=5k roff=1e12
.model fake_down_y sw vt=-0.75 vh=0.01 ron=5k roff=1e12
.model fake_up_yn sw vt=0.75 vh=0.01 ron=7.8k roff=1e12
.model fake_down_yn sw vt=-0.75 vh=0.01 ron=7.8k roff=1e12
.ends sdmlp_and2_1
