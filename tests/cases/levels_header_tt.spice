* Typical corner at 1.5 V and 25 C, with the MOS models found through the kit's ngspice start-up file.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.5
