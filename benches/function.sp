* flareg whole regulator from EN through four load plateaus
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 PWL(0 0 500n 0 501n {vdd})
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
* 1, 20, 1 and 0.1 mA plateaus with 20 ns edges, set in amperes by LOADSET. The load draws its
* full value only above 0.3 V, as a powered circuit would.
CLOAD VOUT 0 200p
VLOADSET LOADSET 0 PWL(0 1m 10u 1m 10.02u 20m 18u 20m 18.02u 1m 26u 1m 26.02u 0.1m)
BLOAD VOUT 0 I = v(loadset) * min(1, max(v(vout), 0) / 0.3)

.control
save v(vout)
tran 2n 34u
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vout)
.endc
.end
