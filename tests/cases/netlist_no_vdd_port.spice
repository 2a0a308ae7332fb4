* VDD is used inside but is not a port.
.subckt netlist_no_vdd_port A Y VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
