* flareg load step 1 to 20 to 1 mA in 20 ns with 200 pF
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
* settled at 1 mA, rising edge at 3 us, falling edge at 6 us
CLOAD VOUT 0 200p
ILOAD VOUT 0 PWL(0 1m 3u 1m 3.02u 20m 6u 20m 6.02u 1m)

.control
save v(vout)
tran 0.5n 9u
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vout)
.endc
.end
