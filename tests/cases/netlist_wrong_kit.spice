* Devices of a made-up kit.
.subckt netlist_wrong_kit A Y VDD VSS
XN1 Y A VSS VSS nokit_nmos w=0.32u l=0.13u
XP1 Y A VDD VDD nokit_pmos w=0.50u l=0.13u
.ends
