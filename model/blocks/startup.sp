* flareg enable at 1 mA, for the model's soft start
.include @ROOT@/benches/supply.inc
VENS ENS 0 PWL(0 0 1u 0 1.001u {vdd})
REN ENS EN 1k
XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg
CLOAD VOUT 0 200p
ILOAD VOUT 0 1m

.control
save v(vout) v(xdut.xcore.xamp_vrefi) v(xdut.xcore.vbn)
set wr_singlescale
set wr_vecnames
tran 5n 10u
wrdata startup.dat v(vout) v(xdut.xcore.xamp_vrefi) v(xdut.xcore.vbn)
.endc
.end
