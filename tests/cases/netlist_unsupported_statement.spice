* A parameter statement, which the reader does not evaluate.
.param wn=0.32u
.subckt netlist_unsupported_statement A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=wn l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
