* Two subcircuits in one file: the reader needs a name.
.subckt netlist_inverter A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
.subckt netlist_buffer A Y VDD VSS
XN1 Z A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP1 Z A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XN2 Y Z VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP2 Y Z VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends netlist_buffer
