* flareg feedback divider with the amplifier input attached, V(VFB)/V(VOUT)
.param iload=1m
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
* The test current is injected at VOUT; the ratio does not depend on its size.
CLOAD VOUT 0 200p
ILOAD VOUT 0 {iload} ac 1m

.control
save v(vout) v(xdut.vfb)
ac dec 20 10k 1g
let ratio = v(xdut.vfb) / v(vout)
let ratio_db = db(ratio)
let ratio_deg = 180 / pi * cph(ratio)
meas ac ratio_db_1m find ratio_db at=1meg
meas ac ratio_db_40m find ratio_db at=40meg
meas ac ratio_deg_10m find ratio_deg at=10meg
meas ac ratio_deg_40m find ratio_deg at=40meg
.endc
.end
