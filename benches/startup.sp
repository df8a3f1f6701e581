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
save v(vout) v(xdut.vc) v(xdut.gate) v(vin) v(xdut.xcore.doff) i(vsup)
tran 2n 14u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(xdut.vc) v(xdut.gate)

* LOWEST OUTPUT AFTER THE EDGE
* DISCH keeps the supply include's value of 1, so the output starts discharged. The figure is
* negative when the enable drags it below VSS.
meas tran vout_min_v min v(vout) from=1u to=14u
let vmin_mv = vout_min_v * 1000
print vmin_mv

* DISCHARGE SWITCH AFTER THE EDGE
* With DISCH high DOFF holds the switch on until TRACK falls, and the pass array drives into it.
meas tran vin_level avg v(vin) from=0.5u to=0.9u
let half = 0.5 * vin_level
meas tran doff_fall_s when v(xdut.xcore.doff)=half fall=last
meas tran vin_peak_a min i(vsup) from=1u to=3u
let doff_release_us = (doff_fall_s - 1e-6) * 1e6
let vin_peak_ma = -vin_peak_a * 1000
print doff_release_us vin_peak_ma
.endc
.end
