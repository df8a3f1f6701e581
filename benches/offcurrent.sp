* flareg current drawn from a held output while disabled
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
* EN falls at 5 us with DISCH low, the hold state, and VOUT is held at 1.2 V by a source.
.include supply.inc
.param disch=0
VENS ENS 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
REN ENS EN 1k

* BLOCKS
* As in flareg.spice, with the pass array's output through its own ammeter.
XCORE VIN 0 VOUT VFB VREF EN DISCH GATE VC VC flareg_core
XPASS VIN GATE VPASS flareg_pass
VPASSM VPASS VOUT 0
XDIV VOUT VFB 0 VIN EN TRIM0 TRIM1 TRIM2 TRIM3 flareg_divider
VHOLD VOUT 0 1.2

.control
save i(vhold) i(vpassm)
tran 10n 55u
meas tran ihold avg i(vhold) from=54.9u to=55u
meas tran ipass avg i(vpassm) from=54.9u to=55u
* current from VOUT into the core and the divider as a magnitude, and the pass array's own current into VOUT
let off_core_ua = abs(ipass - ihold) * 1e6
let pass_into_vout_ua = ipass * 1e6
print off_core_ua pass_into_vout_ua
.endc
.end
