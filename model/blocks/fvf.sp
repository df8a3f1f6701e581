* control stage drive onto GATE against M1's Vsg, for the model fit
VIN VIN 0 {vdd}
VEN EN 0 PWL(0 0 100n 0 101n {vdd})
VDISCH DISCH 0 {vdd}
VREF VREF 0 {vref}
VFB VFB 0 {vfb0}
VOUT VOUT 0 {vout0}
VG GATE 0 {gate0}
VCA VCA 0 {vc0}
* M1's Vsg swept from 0.2 to 1.15 V after 1 us of settling
VCM VOUT VCM PWL(0 0.2 1u 0.2 11u 1.15)
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VCA VCM S P G1 flareg_core_probe

.control
save i(vout) i(vg) v(vout) v(vcm)
set wr_singlescale
set wr_vecnames
tran 20n 11u
let vsg1 = v(vout) - v(vcm)
wrdata fvf.dat vsg1 i(vout) i(vg)
.endc
.end
