* flareg brown-out at 1 mA: VIN from {vdd} to 1.0 V for 10 us and back
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
* As in supply.inc, with the source stepped: down to 1.0 V from 12 to 13 us, and back from 23 to
* 24 us. EN rises at 1 us, so the regulator has settled before the dip.
.param vref=0.6
VSUP SUP 0 PWL(0 {vdd} 12u {vdd} 13u 1.0 23u 1.0 24u {vdd})
RSUP SUP SUPL 1
LSUP SUPL VIN 1n
VREFS REFS 0 {vref}
RREF REFS VREF 10k
VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 0 0
VTRIM2 TRIM2 0 0
VTRIM3 TRIM3 0 {vdd}
VDISCH DISCH 0 {vdd}
VENS ENS 0 PWL(0 0 1u 0 1.001u {vdd})
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
* Drawn in full only above 0.3 V, as in the start-up bench.
CLOAD VOUT 0 200p
BLOAD VOUT 0 I = 1m * min(1, max(v(vout), 0) / 0.3)

.control
save v(vout) v(vin)
tran 5n 34u
meas tran vout_settled_v avg v(vout) from=11u to=12u
meas tran vout_dip_v min v(vout) from=12u to=24u
meas tran vout_recovered_v avg v(vout) from=33u to=34u
.endc
.end
