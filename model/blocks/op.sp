* flareg operating point for the model fit, no load then 1 mA
.include @ROOT@/benches/supply.inc
VENS ENS 0 PWL(0 0 100n 0 101n {vdd})
REN ENS EN 1k
XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg
CLOAD VOUT 0 200p
ILOAD VOUT 0 PWL(0 0 6u 0 6.02u 1m)

.control
save v(vout) v(vin) v(xdut.gate) v(xdut.vc) v(xdut.vfb) i(vsup) v(xdut.xcore.xslew_s) v(xdut.xcore.xslew_p) v(xdut.xcore.xslew_g1) v(xdut.xcore.xamp_vrefi)
tran 5n 10u
meas tran iq_a avg i(vsup) from=5u to=6u
meas tran vout_noload avg v(vout) from=5u to=6u
meas tran vout0 avg v(vout) from=9u to=10u
meas tran vin0 avg v(vin) from=9u to=10u
meas tran gate0 avg v(xdut.gate) from=9u to=10u
meas tran vc0 avg v(xdut.vc) from=9u to=10u
meas tran vfb0 avg v(xdut.vfb) from=9u to=10u
meas tran vs0 avg v(xdut.xcore.xslew_s) from=9u to=10u
meas tran vp0 avg v(xdut.xcore.xslew_p) from=9u to=10u
meas tran vg0 avg v(xdut.xcore.xslew_g1) from=9u to=10u
meas tran vrefi0 avg v(xdut.xcore.xamp_vrefi) from=9u to=10u
meas tran isup_a avg i(vsup) from=9u to=10u
.endc
.end
