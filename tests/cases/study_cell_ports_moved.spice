* sdmlp_and2_1 of study_cell_rc.spice with its ports in another order.
.subckt sdmlp_and2_1 VSS Y_N B_N A_N VDD Y B A
.ends sdmlp_and2_1
