* Plain FVF baseline load regulation from 1 to 20 mA
.include ../cells/flareg_baseline.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
.include baseline_reference.sp

XDUT VIN 0 VOUT VC EN flareg_baseline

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
