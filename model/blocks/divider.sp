* divider current and ratio at one trim code, for the model fit
.include @ROOT@/benches/supply.inc
VEN EN 0 PWL(0 0 100n 0 101n {vdd})
VOUT VOUT 0 {vout0}
XDIV VOUT VFB 0 VIN EN TRIM0 TRIM1 TRIM2 TRIM3 flareg_divider
CFB VFB 0 0.35p

.control
save v(vfb) i(vout)
tran 5n 2u
meas tran vfb_v avg v(vfb) from=1.5u to=2u
meas tran idiv_a avg i(vout) from=1.5u to=2u
.endc
.end
