* flareg wake-up from a held output with the controller in Icarus, 1 mA load
.include ../cells/flareg.spice
.include ctrl_cosim.inc

* SUPPLY AND REFERENCE
* The trim sources of the include drive TRIM0 to TRIM3, which stay unused here.
.include supply.inc

* CONTROLLER INPUTS
* 50 MHz clock with rising edges at 5 ns + k x 20 ns. EN is high and PD low from the start, so
* the core starts at once. DISCH 0 is written on the edge at 425 ns. PD is high from 10.0105 us
* to 15.0105 us, midway between clock edges, and the output is held meanwhile.
VCLKS CLKS 0 PULSE(0 {vdd} 4.5n 1n 1n 9n 20n)
VRSTS RSTS 0 PWL(0 0 99.5n 0 100.5n {vdd})
VENS ENS 0 {vdd}
VPDS PDS 0 PWL(0 0 10.01u 0 10.011u {vdd} 15.01u {vdd} 15.011u 0)
VDWES DWES 0 PWL(0 0 412n 0 412.5n {vdd} 432n {vdd} 432.5n 0)
RCLK CLKS CLK 1k
RRST RSTS RST_N 1k
REN ENS EN 1k
RPD PDS PD 1k
RDWE DWES DISCH_WE 1k

XCTRL VIN 0 CLK RST_N EN PD 0 0 0 0 0 0 DISCH_WE
+ CORE_EN TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 READY DISCH_OUT flareg_ctrl_cosim
CREADY READY 0 20f

XDUT VIN 0 VOUT VREF CORE_EN DISCH_OUT TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 flareg

* LOAD
* The load is powered with the regulator, so it draws 1 mA only while the core is enabled and
* leaves the held output to the regulator's own off state.
CLOAD VOUT 0 200p
BLOAD VOUT 0 I = 1m * min(1, max(v(core_en), 0) / {vdd}) * min(1, max(v(vout), 0) / 0.3)

.control
save v(vout) v(ready) v(pd) v(vin) v(disch_out)
tran 2n 23.4u
set wr_singlescale
set wr_vecnames
wrdata wakeup_hold.dat v(vout)

* HELD STATE
meas tran vin_level avg v(vin) from=9.8u to=10u
let half = 0.5 * vin_level
meas tran disch_held_v find v(disch_out) at=10u
meas tran vout_before_v avg v(vout) from=9.8u to=10u
meas tran t_release when v(pd)=half fall=1 td=11u
meas tran vout_release_v find v(vout) when v(pd)=half fall=1 td=11u

* READY AFTER THE RELEASE
* The rise above the final value is read from wakeup_hold.dat after the run.
meas tran t_ready when v(ready)=half rise=1 td=11u
meas tran vout_ready_v find v(vout) when v(ready)=half rise=1 td=11u
meas tran vout_min_v min v(vout) from=15.01u to=23.4u
let t_ready_us = (t_ready - t_release) * 1e6
let error_at_ready_mv = abs(vout_ready_v - 1.2) * 1000
let held_error_mv = abs(vout_release_v - vout_before_v) * 1000
let release_dip_mv = max(vout_release_v - vout_min_v, 0) * 1000
print t_ready_us error_at_ready_mv held_error_mv release_dip_mv
.endc
.end
