* A parameter between the terminals and the model.
.subckt netlist_parameter_first A Y VDD VSS
XN1 Y A VSS VSS w=0.32u sg13_lv_nmos l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
