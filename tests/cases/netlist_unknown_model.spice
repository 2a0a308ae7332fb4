* A device of the kit that the generator does not draw.
.subckt netlist_unknown_model A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.32u l=0.45u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
