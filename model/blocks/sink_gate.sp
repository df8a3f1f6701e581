* slew sink against its gate with the source held, for the model fit
VIN VIN 0 {vdd}
VEN EN 0 PWL(0 0 100n 0 101n {vdd})
VDISCH DISCH 0 {vdd}
VREF VREF 0 {vref}
VFB VFB 0 {vfb0}
VOUT VOUT 0 {vout0}
VG GATE 0 {gate0}
VCA VCA 0 {vc0}
VCM VOUT VCM {vout0 - vc0}
VS S 0 {vs_hold}
VG1 G1 0 PWL(0 {vg0 - 0.1} 1u {vg0 - 0.1} 11u {vg0 + 0.5})
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VCA VCM S P G1 flareg_core_probe

.control
save i(vs) i(vg) v(g1)
set wr_singlescale
set wr_vecnames
tran 20n 11u
wrdata sink_gate.dat v(g1) i(vs) i(vg)
.endc
.end
