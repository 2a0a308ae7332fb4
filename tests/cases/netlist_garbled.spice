* A line that is none of comment, .subckt, device or .ends.
.subckt netlist_garbled A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
0.50u 0.13u XP1
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
