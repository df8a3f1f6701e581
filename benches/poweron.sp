* flareg power-up with the logic inputs already high from a rail of their own
.param ramp=10u iload=1m
.include ../cells/flareg.spice

* SUPPLY AND REFERENCE
* VIN ramps from 0 to {vdd} from 1 us on, while EN, DISCH and TRIM3 already sit at a 1.8 V
* logic high from t = 0 and the reference is up, as when the controller's rail comes up first.
.param vref=0.6
VSUP SUP 0 PWL(0 0 1u 0 {1u + ramp} {vdd})
RSUP SUP SUPL 1
LSUP SUPL VIN 1n
VREFS REFS 0 {vref}
RREF REFS VREF 10k

* LOGIC INPUTS
VENS ENS 0 1.8
REN ENS EN 1k
VDISCH DISCH 0 1.8
VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 0 0
VTRIM2 TRIM2 0 0
VTRIM3 TRIM3 0 1.8

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
* Drawn in full only above 0.3 V, as in the start-up bench.
CLOAD VOUT 0 200p
BLOAD VOUT 0 I = {iload} * min(1, max(v(vout), 0) / 0.3)

.control
save v(vout) v(vin)
tran 5n 40u
meas tran vout_end_v avg v(vout) from=38u to=40u
meas tran vout_peak_v max v(vout) from=0 to=40u
meas tran vout_low_v min v(vout) from=0 to=40u
let peak_mv = (vout_peak_v - vout_end_v) * 1000
let vmin_mv = vout_low_v * 1000
print peak_mv vmin_mv

* SETTLING
* From VIN at 90 % of its final value on its ramp to VOUT last entering 30 mV of its final value,
* taken as 0 where VOUT has settled first
meas tran vin_end_v avg v(vin) from=38u to=40u
let vin_90 = 0.9 * vin_end_v
meas tran t_supply when v(vin)=vin_90 rise=1
let band_low = vout_end_v - 0.03
meas tran t_settled when v(vout)=band_low rise=last
let settle_us = max(t_settled - t_supply, 0) * 1e6
print settle_us
.endc
.end
