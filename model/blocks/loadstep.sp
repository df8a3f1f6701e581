* flareg load step 1 to 20 to 1 mA in 20 ns, the transistors against the model
.include @ROOT@/benches/supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k
XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg
CLOAD VOUT 0 200p
ILOAD VOUT 0 PWL(0 1m 3u 1m 3.02u 20m 6u 20m 6.02u 1m)

.control
save v(vout) v(xdut.gate) v(xdut.vc)
set wr_singlescale
set wr_vecnames
tran 0.5n 9u
wrdata loadstep.dat v(vout)
wrdata loadstep_nodes.dat v(xdut.gate) v(xdut.vc)
.endc
.end
