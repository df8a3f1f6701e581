* flareg load regulation from 1 to 20 mA
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
* 1 mA settled for 4 us, then 20 mA for 4 us
CLOAD VOUT 0 200p
ILOAD VOUT 0 PWL(0 1m 4u 1m 4.02u 20m)

.control
save v(vout)
tran 5n 8u
meas tran v_light avg v(vout) from=3u to=4u
meas tran v_heavy avg v(vout) from=7u to=8u
let mv_per_ma = abs(v_light - v_heavy) * 1000 / 19
print mv_per_ma
.endc
.end
