* flareg DC output with the logic inputs on a rail of their own
.param iload=0
.include ../cells/flareg.spice

* SUPPLY AND REFERENCE
* As in supply.inc, with VIN from {vdd}.
.param vref=0.6
VSUP SUP 0 {vdd}
RSUP SUP SUPL 1
LSUP SUPL VIN 1n
VREFS REFS 0 {vref}
RREF REFS VREF 10k

* LOGIC INPUTS
* The controller's rail sits at 3.6 V less VIN, so VIN at 1.98 V meets a 1.62 V logic high
* and VIN at 1.62 V a 1.98 V one. same_rail=1 puts the logic high at VIN instead. EN and DISCH
* are high, and the code is 8, its reset value, with TRIM3 high.
.param same_rail=0
.param logic_high={(1 - same_rail) * (3.6 - vdd) + same_rail * vdd}
VENS ENS 0 {logic_high}
REN ENS EN 1k
VDISCH DISCH 0 {logic_high}
VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 0 0
VTRIM2 TRIM2 0 0
VTRIM3 TRIM3 0 {logic_high}

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
CLOAD VOUT 0 200p
ILOAD VOUT 0 {iload}

* Each figure comes from the last microsecond of a 4 us transient, because a failed
* operating point falls back to a transient one and may not be settled.
.control
save v(vout) i(vsup)
tran 5n 4u
meas tran vout_dc_v avg v(vout) from=3u to=4u
meas tran isup_apart avg i(vsup) from=3u to=4u

* SAME RAIL
alterparam same_rail=1
reset
tran 5n 4u
meas tran vout_same_v avg v(vout) from=3u to=4u
meas tran isup_same avg i(vsup) from=3u to=4u

* ADDED CURRENT
* Supply current with the logic high apart from VIN, less that with it at VIN
let added_ua = (isup_same - tran1.isup_apart) * 1e6
print added_ua
.endc
.end
