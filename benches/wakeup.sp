* flareg wake-up from power-down with the controller in Icarus, 1 mA load
.include ../cells/flareg.spice
.include ctrl_cosim.inc

* SUPPLY AND REFERENCE
* The trim sources of the include drive TRIM0 to TRIM3, which stay unused here.
.include supply.inc

* CONTROLLER INPUTS
* 50 MHz clock with rising edges at 5 ns + k x 20 ns. EN is high throughout and PD holds the
* core off from the start. PD falls at 1010 ns, midway between two clock edges, so that the
* release meets no edge.
VCLKS CLKS 0 PULSE(0 {vdd} 4.5n 1n 1n 9n 20n)
VRSTS RSTS 0 PWL(0 0 99.5n 0 100.5n {vdd})
VENS ENS 0 {vdd}
VPDS PDS 0 PWL(0 {vdd} 1009.5n {vdd} 1010.5n 0)
RCLK CLKS CLK 1k
RRST RSTS RST_N 1k
REN ENS EN 1k
RPD PDS PD 1k

* The trim register is never written and keeps its reset code 8.
XCTRL VIN 0 CLK RST_N EN PD 0 0 0 0 0 0 0
+ CORE_EN TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 READY DISCH_OUT flareg_ctrl_cosim
CREADY READY 0 20f

XDUT VIN 0 VOUT VREF CORE_EN DISCH_OUT TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 flareg

* LOAD
* A resistor draws 1 mA at 1.2 V and discharges the output to VSS in power-down, where a
* current source would pull VOUT below ground.
CLOAD VOUT 0 200p
RLOAD VOUT 0 1.2k

.control
save v(vout) v(ready) v(pd) v(vin)
tran 2n 9.31u

* POWER-DOWN STATE
meas tran vin_level avg v(vin) from=0.8u to=1u
meas tran vout_off_v avg v(vout) from=0.8u to=1u
let half = 0.5 * vin_level

* READY AFTER THE RELEASE
meas tran t_release when v(pd)=half fall=1
meas tran t_ready when v(ready)=half rise=1 td=1u
meas tran vout_ready_v find v(vout) when v(ready)=half rise=1 td=1u
let t_ready_us = (t_ready - t_release) * 1e6
let error_at_ready_mv = abs(vout_ready_v - 1.2) * 1000
print t_ready_us error_at_ready_mv

* OUTPUT WAVEFORM
meas tran t_near when v(vout)=1.17 rise=1 td=1u
meas tran vout_min_v min v(vout) from=1u to=9.31u
meas tran vout_max_v max v(vout) from=1u to=9.31u
meas tran vout_end_v avg v(vout) from=9.2u to=9.31u
let t_near_us = (t_near - t_release) * 1e6
print t_near_us

* PLOT DATA
linearize v(vout) v(ready) v(pd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(vout) v(ready) v(pd)
.endc
.end
