* A .subckt opened inside another.
.subckt netlist_nested A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
.subckt netlist_inner A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
.ends
