* An M element in place of the kit's X instance.
.subckt netlist_plain_mosfet A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.32u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends
