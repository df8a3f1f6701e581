* flareg quiescent current with no load
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg
CLOAD VOUT 0 200p

.control
save v(vout) i(vsup)
tran 5n 6u
meas tran isup avg i(vsup) from=5u to=6u
meas tran vout_noload avg v(vout) from=5u to=6u
let iq_ua = -isup * 1e6
print iq_ua
.endc
.end
