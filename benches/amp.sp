* flareg boost amplifier alone: balance point and gain around VFB = VREF
.include ../cells/flareg_amp.spice
.include ../cells/flareg_bias.spice

.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k
VOUT VOUT 0 1.2
VFB VFB 0 0.6

XBIAS VIN 0 EN DISCH ENB TRACK HOLD HOLDB DOFF VBN VBP flareg_bias
XAMP VIN 0 VREF VFB VC VOUT VBN VBP EN ENB TRACK HOLD flareg_amp
* M1's gate as the next stage
XLOAD 0 VC VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=7.16 ps=14.32

.control
save v(vc) i(vsup)
dc vfb 0.59 0.61 0.5m
let gain = -deriv(v(vc))
meas dc vc_balanced_v find v(vc) at=0.6
meas dc a0 find gain at=0.6
meas dc isup find i(vsup) at=0.6
let iamp_ua = -isup * 1e6
print iamp_ua
.endc
.end
