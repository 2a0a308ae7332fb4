* A subcircuit with no devices.
.subckt netlist_empty_subckt
.ends
