* sink gate G1's load against its voltage with the Ct2 mirror off, for the model fit
VIN VIN 0 {vdd}
VEN EN 0 PWL(0 0 100n 0 101n {vdd})
VDISCH DISCH 0 {vdd}
VREF VREF 0 {vref}
VFB VFB 0 {vfb0}
VOUT VOUT 0 {vout0}
VG GATE 0 {gate0}
VCA VCA 0 {vc0}
VCM VOUT VCM {vout0 - vc0}
VS S 0 {vs0}
* P at VIN turns XMT2, XMT3 and XMX off, and with them the replica sink XMB4
VP P 0 {vdd}
VG1 G1 0 PWL(0 0 1u 0 11u {vdd})
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VCA VCM S P G1 flareg_core_probe

.control
save i(vg1) v(g1)
set wr_singlescale
set wr_vecnames
tran 20n 11u
let iload_g1 = -i(vg1)
wrdata lift_load.dat v(g1) iload_g1
.endc
.end
