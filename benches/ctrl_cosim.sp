* flareg controller in Icarus, driving small loads through kit buffers
.include ctrl_cosim.inc

* SUPPLY
.include supply.inc

* CONTROLLER INPUTS
* 50 MHz clock with rising edges at 5 ns + k x 20 ns. Reset ends at 100 ns and EN rises at
* 200 ns. Trim code 5 is written on the edge at 425 ns and DISCH 0 on the edge at 525 ns. PD is
* high for 10 ns between the edges at 9005 ns and 9025 ns.
VCLKS CLKS 0 PULSE(0 {vdd} 4.9n 0.2n 0.2n 9.8n 20n)
VRSTS RSTS 0 PWL(0 0 100n 0 100.5n {vdd})
VENS ENS 0 PWL(0 0 200n 0 200.5n {vdd})
VPDS PDS 0 PWL(0 0 9010n 0 9010.3n {vdd} 9020n {vdd} 9020.3n 0)
VWES WES 0 PWL(0 0 412n 0 412.5n {vdd} 432n {vdd} 432.5n 0)
VD0S D0S 0 PWL(0 0 400n 0 400.5n {vdd})
VD2S D2S 0 PWL(0 0 400n 0 400.5n {vdd})
VDWES DWES 0 PWL(0 0 512n 0 512.5n {vdd} 532n {vdd} 532.5n 0)
RCLK CLKS CLK 100
RRST RSTS RST_N 100
REN ENS EN 100
RPD PDS PD 100
RWE WES TRIM_WE 100
RD0 D0S TRIM_DATA0 100
RD2 D2S TRIM_DATA2 100
RDWE DWES DISCH_WE 100

* The trim and discharge outputs take their own node names, because the supply include drives
* TRIM0 to TRIM3. DISCH_DATA is tied low.
XCTRL VIN 0 CLK RST_N EN PD TRIM_DATA0 0 TRIM_DATA2 0 TRIM_WE 0 DISCH_WE
+ CORE_EN TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 READY DISCH_OUT flareg_ctrl_cosim

* LOADS
CCORE_EN CORE_EN 0 50f
CTRIM0 TRIM_OUT0 0 20f
CTRIM1 TRIM_OUT1 0 20f
CTRIM2 TRIM_OUT2 0 20f
CTRIM3 TRIM_OUT3 0 20f
CREADY READY 0 20f
CDISCH DISCH_OUT 0 20f

.control
save v(vin) v(en) v(pd) v(core_en) v(ready) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3)
save v(disch_out)
tran 0.1n 17.5u
meas tran vin_level find v(vin) at=150n
let half = 0.5 * vin_level
meas tran t_release when v(en)=half rise=1
meas tran t_ready when v(ready)=half rise=1 td=150n
meas tran t_pd_rise when v(pd)=half rise=1
meas tran t_pd_fall when v(pd)=half fall=1
meas tran t_core_en_fall when v(core_en)=half fall=1 td=9u
meas tran t_ready_fall when v(ready)=half fall=1 td=9u
meas tran t_ready_again when v(ready)=half rise=1 td=9.1u
meas tran trim0_v find v(trim_out0) at=8u
meas tran trim1_v find v(trim_out1) at=8u
meas tran trim2_v find v(trim_out2) at=8u
meas tran trim3_v find v(trim_out3) at=8u
meas tran disch_reset_v find v(disch_out) at=500n
meas tran disch_written_v find v(disch_out) at=8u
let t_ready_us = (t_ready - t_release) * 1e6
let pd_core_en_ns = (t_core_en_fall - t_pd_rise) * 1e9
let pd_ready_ns = (t_ready_fall - t_pd_rise) * 1e9
let t_ready_pd_us = (t_ready_again - t_pd_fall) * 1e6
let trim_code = (trim0_v gt half) + 2 * (trim1_v gt half) + 4 * (trim2_v gt half) + 8 * (trim3_v gt half)
let disch_reset = disch_reset_v gt half
let disch_written = disch_written_v gt half
print t_ready_us pd_core_en_ns pd_ready_ns t_ready_pd_us trim_code disch_reset disch_written
.endc
.end
