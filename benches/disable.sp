* flareg output after the disable edge, no load
.param iload=0
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
* EN rises at 1 us and falls at 10 us, with DISCH from the disch parameter throughout.
.include supply.inc
VENS ENS 0 PWL(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg
CLOAD VOUT 0 200p

.control
save v(vout)
tran 2n 110u

* LIFT AT THE EDGE
meas tran vout_before_v avg v(vout) from=9.9u to=10u
meas tran vout_peak_v max v(vout) from=10u to=12u
let lift_mv = max(vout_peak_v - vout_before_v, 0) * 1000
print lift_mv

* DISCHARGE
* The time above 0.1 V after the edge, so that an output that returns above 0.1 V counts again.
let above = v(vout) gt 0.1
meas tran above_s integ above from=10u to=110u
let discharge_us = above_s * 1e6
meas tran vout_20us_v find v(vout) at=30u
meas tran vout_100us_v find v(vout) at=110u
print discharge_us vout_20us_v vout_100us_v
.endc
.end
