* sdmlp_and2_1 that instantiates a cell no netlist defines, so ngspice stops with an error.
.subckt sdmlp_and2_1 A A_N B B_N Y Y_N VDD VSS
Xmissing A B Y VDD VSS sdmlp_nowhere_1
.ends sdmlp_and2_1
