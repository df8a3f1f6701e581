* flareg enable held low for 200 ns, then high again
.param iload=1m
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
* EN rises at 1 us, falls at 8 us and rises again at 8.2 us.
.include supply.inc
VENS ENS 0 PWL(0 0 1u 0 1.001u {vdd} 8u {vdd} 8.001u 0 8.2u 0 8.201u {vdd})
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
CLOAD VOUT 0 200p
BLOAD VOUT 0 I = {iload} * min(1, max(v(vout), 0) / 0.3)

.control
save v(vout) v(xdut.vc) v(xdut.gate)
tran 2n 20u
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(vout) v(xdut.vc) v(xdut.gate)
meas tran vout_min_off min v(vout) from=8u to=8.2u
.endc
.end
