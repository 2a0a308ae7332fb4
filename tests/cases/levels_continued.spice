* sdmlp_and2_1 with its port list and one device split over continuation lines.
.subckt sdmlp_and2_1 A A_N B B_N
+ Y Y_N VDD VSS
XM1 A B X VSS sg13_lv_nmos
+ w=0.32u l=0.13u
XM7 A_N B X_N VSS sg13_lv_nmos w=0.32u l=0.13u
XN1T Z X VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XN1F Z_N X_N VSS VSS sg13_lv_nmos w=0.32u l=0.13u
.ends
