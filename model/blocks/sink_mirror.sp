* Ct2 mirror from its diode node to the sink's gate, for the model fit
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
* P from just above its standing value down by 0.25 V, so the mirror runs from below to far above its standing current
VP P 0 PWL(0 {vp0 + 0.05} 1u {vp0 + 0.05} 11u {vp0 - 0.25})
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VCA VCM S P G1 flareg_core_probe

.control
save i(vp) v(g1) v(p)
set wr_singlescale
set wr_vecnames
tran 20n 11u
wrdata sink_mirror.dat v(p) i(vp) v(g1)
.endc
.end
