* Plain FVF baseline supply rejection from the VIN pin at 20 mA
.include ../cells/flareg_baseline.spice

* SUPPLY, REFERENCE AND ENABLE
VSUP SUP 0 {vdd} ac 1
RSUP SUP SUPL 1
LSUP SUPL VIN 1n
.include baseline_reference.sp

XDUT VIN 0 VOUT VC EN flareg_baseline

* LOAD
CLOAD VOUT 0 200p
ILOAD VOUT 0 20m

.control
save v(vout) v(vin)
ac dec 20 100 100meg
let rejection = -db(v(vout) / v(vin))
meas ac psr_10k_db find rejection at=10k
meas ac psr_1m_db find rejection at=1meg
.endc
.end
