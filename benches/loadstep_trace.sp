* flareg load step with GATE, the slew sink and the low-I1 pull-down traced
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
CLOAD VOUT 0 200p
ILOAD VOUT 0 PWL(0 1m 3u 1m 3.02u 20m 6u 20m 6.02u 1m)

* Device currents are read by name, so this bench runs on the schematic (signoff sim --schematic).
.control
save v(vout) v(xdut.gate) @m.xdut.xcore.xslew.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xfvf.xmsb.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 9u
let sink_slew = @m.xdut.xcore.xslew.xmt1.msky130_fd_pr__nfet_01v8[id]
let sink_pulldown = @m.xdut.xcore.xfvf.xmsb.msky130_fd_pr__nfet_01v8[id]
let dvout = deriv(v(vout))
meas tran gate_before_v avg v(xdut.gate) from=2.9u to=3u
meas tran gate_min_v min v(xdut.gate) from=3u to=6u
meas tran gate_heavy_v avg v(xdut.gate) from=5.9u to=6u
meas tran gate_max_v max v(xdut.gate) from=6u to=9u
meas tran slew_sink_peak_a max sink_slew from=3u to=3.2u
meas tran slew_sink_release_a min sink_slew from=6u to=6.2u
meas tran pulldown_peak_a max sink_pulldown from=3u to=3.5u
meas tran dvout_min_v_per_s min dvout from=3u to=3.1u
set wr_singlescale
set wr_vecnames
wrdata loadstep_trace.dat v(vout) v(xdut.gate) sink_slew sink_pulldown
.endc
.end
