* flareg DC output at 1 mA
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
CLOAD VOUT 0 200p
ILOAD VOUT 0 1m

* The operating point is followed by 4 us of settling, because a failed
* operating point falls back to a transient one and may not be settled.
.control
save v(vout) v(xdut.vc) v(xdut.gate) v(xdut.vfb)
tran 5n 4u
meas tran vout avg v(vout) from=3u to=4u
meas tran vc_v avg v(xdut.vc) from=3u to=4u
meas tran gate_v avg v(xdut.gate) from=3u to=4u
meas tran vfb_v avg v(xdut.vfb) from=3u to=4u
.endc
.end
