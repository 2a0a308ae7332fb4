* The third capacitor has lost a node, so the pair summing must refuse the netlist.
.subckt review_caps A A_N B B_N
C1 A A_N 1f
C2 A VSS 2e-15
C3 A_N 0.5f
C4 B_N VSS 1250a
.ends review_caps
