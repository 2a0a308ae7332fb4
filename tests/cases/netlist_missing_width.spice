* A transistor without w.
.subckt netlist_missing_width A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos l=0.13u
.ends
