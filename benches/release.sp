* flareg release boost leakage: its current at the operating point, and the regulator with it scaled up
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
* 1 mA, then 20 mA from 4 us, for the load regulation at each width
CLOAD VOUT 0 200p
ILOAD VOUT 0 PWL(0 1m 4u 1m 4.02u 20m)

* The release boost is read by its device name, so this bench runs on the schematic. Its
* multiplier is raised from 1 to 100, which scales its leakage at the operating point the same
* way. The width cannot be scaled instead, because the kit's model bins stop at its present one.
.control
save v(vout) @m.xdut.xcore.xfvf.xm1b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
foreach scale 1 3 10 30 100
  alter @m.xdut.xcore.xfvf.xm1b.msky130_fd_pr__pfet_01v8[m] = $scale
  tran 5n 8u
  meas tran leak_a avg @m.xdut.xcore.xfvf.xm1b.msky130_fd_pr__pfet_01v8[id] from=3u to=4u
  meas tran m1_a avg @m.xdut.xcore.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id] from=3u to=4u
  meas tran light_v avg v(vout) from=3u to=4u
  meas tran heavy_v avg v(vout) from=7u to=8u
  let leak_ua = abs(leak_a) * 1e6
  let m1_ua = abs(m1_a) * 1e6
  let mv_per_ma = abs(light_v - heavy_v) * 1000 / 19
  echo "m1b_ua_x$scale = $&leak_ua"
  echo "m1_ua_x$scale = $&m1_ua"
  echo "vout_x$scale = $&light_v"
  echo "mv_per_ma_x$scale = $&mv_per_ma"
  destroy all
end
.endc
.end
