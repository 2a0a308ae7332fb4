* Two subcircuits with one name.
.subckt netlist_duplicate_subckt A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
.SUBCKT NETLIST_DUPLICATE_SUBCKT A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
