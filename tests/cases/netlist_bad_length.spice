* A length that is not a number.
.subckt netlist_bad_length A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=short
.ends
