* A width with a suffix that SPICE does not know.
.subckt netlist_bad_width A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32q l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
