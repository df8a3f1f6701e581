* slew sink's source node against its bias, gate held, for the model fit
VIN VIN 0 {vdd}
VEN EN 0 PWL(0 0 100n 0 101n {vdd})
VREF VREF 0 {vref}
VFB VFB 0 {vfb0}
VOUT VOUT 0 {vout0}
VG GATE 0 {gate0}
VCA VCA 0 {vc0}
VCM VOUT VCM {vout0 - vc0}
VS S 0 PWL(0 {vs0} 1u {vs0} 11u 0.0)
VG1 G1 0 {vg0}
XCORE VIN 0 VOUT VFB VREF EN GATE VCA VCM S P G1 flareg_core_probe

.control
save i(vs) v(s)
set wr_singlescale
set wr_vecnames
tran 20n 11u
wrdata sink_source.dat v(s) i(vs)
.endc
.end
