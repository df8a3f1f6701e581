* boost amplifier driving M1's gate, VFB and VOUT stepped, for the model fit
VIN VIN 0 {vdd}
VEN EN 0 PWL(0 0 100n 0 101n {vdd})
VDISCH DISCH 0 {vdd}
VREF VREF 0 {vref}
VG GATE 0 {gate0}
* a small and a large VFB step, then VOUT alone falling 100 mV in 10 ns
VFB VFB 0 PWL(0 {vfb0} 3u {vfb0} 3.02u {vfb0 - 0.004} 4u {vfb0 - 0.004} 4.02u {vfb0}
+ 5u {vfb0} 5.02u {vfb0 - 0.05} 5.5u {vfb0 - 0.05} 5.52u {vfb0})
VOUT VOUT 0 PWL(0 {vout0} 6.5u {vout0} 6.51u {vout0 - 0.1} 7u {vout0 - 0.1} 7.01u {vout0})
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VC VC S P G1 flareg_core_probe

.control
save v(vc) v(vfb) v(vout)
set wr_singlescale
set wr_vecnames
tran 1n 7.5u
wrdata amp.dat v(vc) v(vfb) v(vout)
.endc
.end
