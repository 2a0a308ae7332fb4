* A stand-in for the kit's sg13g2_and2_1 made of ideal elements: X is charged from VDD
* through 4 k while min(A, B) is above 0.76 V and discharged to VSS through 4 k while it
* is below 0.74 V, with 10 fF of its own, so with the bench's 5 fF load its time
* constant is 60 ps. Each input pin carries 1 fF to VSS.
.subckt sg13g2_and2_1 X A B VDD VSS
BC C VSS V = min(V(A,VSS), V(B,VSS))
SUP VDD X C VSS fake_kit_up
SDN X VSS VSS C fake_kit_down
CX X VSS 10f
CA A VSS 1f
CB B VSS 1f
.model fake_kit_up sw vt=0.75 vh=0.01 ron=4k roff=1e12
.model fake_kit_down sw vt=-0.75 vh=0.01 ron=4k roff=1e12
.ends sg13g2_and2_1
