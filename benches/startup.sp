* flareg enable start-up
.param iload=1m rload=1e12
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 PWL(0 0 1u 0 1.001u {vdd})
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
* The current load draws its full value only above 0.3 V, as a powered circuit would; a bare
* current source would drive the disabled output below ground. rload is the resistive case.
CLOAD VOUT 0 200p
BLOAD VOUT 0 I = {iload} * min(1, max(v(vout), 0) / 0.3)
RLOAD VOUT 0 {rload}

.control
save v(vout) v(xdut.vc) v(xdut.gate)
tran 2n 14u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(xdut.vc) v(xdut.gate)
.endc
.end
