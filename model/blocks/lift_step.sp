* G1's source current against a fast step of the Ct2 mirror's diode, for the model's lift ratio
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
VG1 G1 0 {vg0}
* P down by 20 mV in 1 ns at 2 us
VP P 0 PWL(0 {vp0} 2u {vp0} 2.001u {vp0 - 0.02})
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VCA VCM S P G1 flareg_core_probe

.control
save i(vg1) i(vp)
set wr_singlescale
set wr_vecnames
tran 0.1n 2.6u 1.95u 0.4n
wrdata lift_step.dat i(vg1) i(vp)
.endc
.end
