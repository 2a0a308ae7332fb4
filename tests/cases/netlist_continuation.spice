* Continuation lines, comments, upper-case keywords and each size notation.
.SUBCKT netlist_continuation A Y VDD VSS
* the first inverter, split over three lines
XN1 Z A
+ VSS VSS
+ SG13_LV_NMOS W=320n L=0.13u ; size in nm
XP1 Z A VDD VDD sg13_lv_pmos w = 0.5e-6 l = 130N ng=2 m=3 $ two fingers, three copies
XN2 Y Z VSS VSS sg13_lv_nmos w=320000000f l=130000p
XP2 Y Z VDD VDD sg13_lv_pmos
+ w=0.0005m
+ l=1.3e-7 ng=1.0 m=1
.ENDS netlist_continuation
