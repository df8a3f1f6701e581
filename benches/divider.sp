* flareg divider alone at VOUT = 1.2 V, at trim codes 8, 0 and 15
.include ../cells/flareg_divider.spice

* SUPPLY AND ENABLE
.include supply.inc
VEN EN 0 {vdd}

VOUT VOUT 0 1.2
XDIV VOUT VFB 0 VIN EN TRIM0 TRIM1 TRIM2 TRIM3 flareg_divider
* amplifier input as the next stage, about 0.2 pF
CIN VFB 0 0.2p

* The output each code would regulate to is 0.6 V over its ratio. The range is the span from
* code 0 to code 15, and the step its mean over 15 codes.
.control
save v(vfb) i(vout)
tran 1n 200n
meas tran vfb_8 avg v(vfb) from=100n to=200n
meas tran ivout avg i(vout) from=100n to=200n
let ratio = vfb_8 / 1.2
let current_ua = -ivout * 1e6
print ratio current_ua
set vfb_8 = "$&vfb_8"

alterparam trim=0
reset
tran 1n 200n
meas tran vfb_0 avg v(vfb) from=100n to=200n
set vfb_0 = "$&vfb_0"
alterparam trim=15
reset
tran 1n 200n
meas tran vfb_15 avg v(vfb) from=100n to=200n
let down_mv = (0.72 / $vfb_8 - 0.72 / $vfb_0) * 1000
let up_mv = (0.72 / vfb_15 - 0.72 / $vfb_8) * 1000
let step_mv = (up_mv + down_mv) / 15
print down_mv up_mv step_mv
.endc
.end
