* sdmlp_and2_1 without B_N and with a select pair it does not have.
.subckt sdmlp_and2_1 A A_N B S S_N Y Y_N VDD VSS
.ends sdmlp_and2_1
