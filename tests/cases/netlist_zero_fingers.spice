* A transistor with no fingers.
.subckt netlist_zero_fingers A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u ng=0
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
