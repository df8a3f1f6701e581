* flareg supply rejection from the VIN pin at 20 mA
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
CLOAD VOUT 0 200p
ILOAD VOUT 0 20m

.control
alter vsup acmag=1
save v(vout) v(vin)
ac dec 20 100 100meg
let rejection = -db(v(vout) / v(vin))
meas ac psr_10k_db find rejection at=10k
meas ac psr_1m_db find rejection at=1meg
set wr_singlescale
set wr_vecnames
wrdata psr.dat rejection
.endc
.end
