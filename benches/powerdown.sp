* flareg pin currents in power-down with no load
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
* EN falls at 5 us, after the regulator has settled.
.include supply.inc
VENS ENS 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* OUTPUT
* VOUTM carries the current into the VOUT pin. DISCH sits at its reset value, so the output is
* discharged and held at VSS, and the pass array's leakage returns through the discharge switch
* into VIN's figure. The window is the last 0.1 ms of a 1 ms run, as for the hold state, where a
* held output settles on the same leakage over hundreds of microseconds at the hot corners.
CLOAD VOUTC 0 200p
VOUTM VOUTC VOUT 0

.control
save v(vout) i(vsup) i(vrefs) i(vens) i(vdisch) i(vtrim0) i(vtrim1) i(vtrim2) i(vtrim3) i(voutm)
tran 50n 1m
meas tran vout_off_v avg v(vout) from=0.9m to=1m
meas tran isup avg i(vsup) from=0.9m to=1m
meas tran iref avg i(vrefs) from=0.9m to=1m
meas tran ien avg i(vens) from=0.9m to=1m
meas tran idisch avg i(vdisch) from=0.9m to=1m
meas tran itrim0 avg i(vtrim0) from=0.9m to=1m
meas tran itrim1 avg i(vtrim1) from=0.9m to=1m
meas tran itrim2 avg i(vtrim2) from=0.9m to=1m
meas tran itrim3 avg i(vtrim3) from=0.9m to=1m
meas tran iout avg i(voutm) from=0.9m to=1m
let vin_ua = -isup * 1e6
let vref_ua = -iref * 1e6
let en_ua = -ien * 1e6
let disch_ua = -idisch * 1e6
let trim_ua = -(itrim0 + itrim1 + itrim2 + itrim3) * 1e6
let vout_ua = iout * 1e6
* each pin counts by its magnitude, so that no pin's current cancels another's
let analog_ua = abs(vin_ua) + abs(vref_ua) + abs(en_ua) + abs(disch_ua) + abs(itrim0 * 1e6) + abs(itrim1 * 1e6) + abs(itrim2 * 1e6) + abs(itrim3 * 1e6) + abs(vout_ua)
print vin_ua vref_ua en_ua disch_ua trim_ua vout_ua analog_ua
.endc
.end
