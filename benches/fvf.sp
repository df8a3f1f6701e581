* flareg FVF stage with the pass array, VC_M1 held by a source, 1 mA and 200 pF
.include ../cells/flareg_fvf.spice
.include ../cells/flareg_pass.spice
.include ../cells/flareg_bias.spice
.include ../cells/flareg_slew.spice

VSUP SUP 0 {vdd}
RSUP SUP SUPL 1
LSUP SUPL VIN 1n
VENS ENS 0 {vdd}
VDISCH DISCH 0 {vdd}
REN ENS EN 1k
* VC at the regulator's own value at tt, so VOUT settles near 1.2 V
VVC VC 0 0.546

XBIAS VIN 0 EN DISCH ENB TRACK HOLD HOLDB DOFF VBN VBP flareg_bias
XFVF VIN 0 VOUT VC GATE VBN VBP EN ENB HOLD HOLDB DOFF flareg_fvf
XSLEW VIN 0 VOUT GATE VBN VBP EN ENB flareg_slew
XPASS VIN GATE VOUT flareg_pass
CLOAD VOUT 0 200p
ILOAD VOUT 0 1m

.control
save v(vout) v(gate) @m.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 4u
meas tran vout_v avg v(vout) from=3u to=4u
meas tran gate_v avg v(gate) from=3u to=4u
meas tran i1 avg @m.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id] from=3u to=4u
let i1_ua = abs(i1) * 1e6
let vsg1_v = vout_v - 0.546
print i1_ua vsg1_v
.endc
.end
