* Four capacitors for the pair summing test, and each net's sum in fF:
* A = 1 + 2 = 3, A_N = 1 + 0.5 = 1.5, B = 0.5, B_N = 1.25.
.subckt review_caps A A_N B B_N
C1 A A_N 1f
C2 A VSS 2e-15
C3 A_N B 0.5f
C4 B_N VSS 1250a
.ends review_caps
