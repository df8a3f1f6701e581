* slew sink under a VOUT ramp with GATE held and M1's Vsg fixed, for the model fit
VIN VIN 0 {vdd}
VEN EN 0 PWL(0 0 100n 0 101n {vdd})
VDISCH DISCH 0 {vdd}
VREF VREF 0 {vref}
VFB VFB 0 {vfb0}
VG GATE 0 {gate0}
VCA VCA 0 {vc0}
VCM VOUT VCM {vout0 - vc0}
* VOUT falls by ramp_v at ramp_rate (V/s) from 2 us and is held there
VOUT VOUT 0 PWL(0 {vout0} 2u {vout0} {2u + ramp_v / ramp_rate} {vout0 - ramp_v} 3u {vout0 - ramp_v})
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VCA VCM S P G1 flareg_core_probe

.control
save v(vout) i(vg) v(s) v(p) v(g1)
set wr_singlescale
set wr_vecnames
tran 0.1n 2.15u 1.95u 0.4n
wrdata ramp.dat v(vout) i(vg) v(s) v(p) v(g1)
.endc
.end
