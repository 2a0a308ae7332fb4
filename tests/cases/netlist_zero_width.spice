* A width of zero.
.subckt netlist_zero_width A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0 l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
