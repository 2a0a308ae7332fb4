* The third capacitor's value has an unknown scale, so the pair summing must refuse the netlist.
.subckt review_caps A A_N B B_N
C1 A A_N 1f
C2 A VSS 2e-15
C3 A_N B 0.5q
C4 B_N VSS 1250a
.ends review_caps
