* control stage's delay from M1's Vsg to the GATE current, for the model fit
VIN VIN 0 {vdd}
VEN EN 0 PWL(0 0 100n 0 101n {vdd})
VDISCH DISCH 0 {vdd}
VREF VREF 0 {vref}
VFB VFB 0 {vfb0}
VOUT VOUT 0 {vout0}
VG GATE 0 {gate0}
VCA VCA 0 {vc0}
* M1's Vsg up by 0.15 V in 1 ns at 2 us
VCM VOUT VCM PWL(0 {vout0 - vc0} 2u {vout0 - vc0} 2.001u {vout0 - vc0 + 0.15})
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VCA VCM S P G1 flareg_core_probe

.control
save i(vg)
set wr_singlescale
set wr_vecnames
tran 0.1n 2.2u 1.95u 0.4n
wrdata mirror.dat i(vg)
.endc
.end
