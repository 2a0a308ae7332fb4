INV1 of the SDMLp restoring buffer alone, tt 1.5 V 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.5

VDD vdd 0 {vdd}
VIN x 0 0
XN1 z x 0   0   sg13_lv_nmos w=0.32u l=0.13u
XP1 z x vdd vdd sg13_lv_pmos w=0.5u  l=0.13u

.control
set num_threads=1
dc VIN 0 1.5 0.001
let gain = deriv(v(z))
meas dc vil WHEN gain=-1 CROSS=1
meas dc vih WHEN gain=-1 CROSS=2
.endc
.end
