* flareg enable low for 1 us with the output still charged, then high again
.param iload=0
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
* EN rises at 1 us, falls at 10 us and rises again at 11 us.
.include supply.inc
.param disch=0
VENS ENS 0 PWL(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0 11u 0 11.001u {vdd})
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
CLOAD VOUT 0 200p
BLOAD VOUT 0 I = {iload} * min(1, max(v(vout), 0) / 0.3)

.control
save v(vout) v(xdut.vc) v(xdut.gate) i(vrefs) i(vsup)
tran 2n 20u
set wr_singlescale
set wr_vecnames
wrdata reenable.dat v(vout) v(xdut.vc) v(xdut.gate)

* FALL BELOW THE RELEASE VALUE
* The rise above the final value and the settling time are read from reenable.dat after the run.
meas tran vout_release_v find v(vout) at=11u
meas tran vout_min_v min v(vout) from=11u to=20u
meas tran vout_end_v avg v(vout) from=19u to=20u
let drop_mv = max(vout_release_v - vout_min_v, 0) * 1000
print drop_mv

* Pin currents in the last half of the disabled time
meas tran iref_off avg i(vrefs) from=10.5u to=11u
meas tran isup_off avg i(vsup) from=10.5u to=11u
let vref_off_ua = -iref_off * 1e6
let vin_off_ua = -isup_off * 1e6
print vref_off_ua vin_off_ua
.endc
.end
