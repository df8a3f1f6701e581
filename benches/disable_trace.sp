* flareg held output at the disable edge, charge into VOUT from each block
.param iload=0
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
* EN rises at 1 us and falls at 10 us with DISCH low, the hold state.
.include supply.inc
.param disch=0
VENS ENS 0 PWL(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)
REN ENS EN 1k

* BLOCKS
* As in flareg.spice, with each block's VOUT through its own ammeter.
XCORE VIN 0 VCORE VFB VREF EN DISCH GATE VC VC flareg_core
VCOREM VOUT VCORE 0
XPASS VIN GATE VPASS flareg_pass
VPASSM VPASS VOUT 0
XDIV VDIV VFB 0 VIN EN TRIM0 TRIM1 TRIM2 TRIM3 flareg_divider
VDIVM VOUT VDIV 0
CLOAD VOUT 0 200p

.control
save v(vout) v(gate) v(en) v(vin) i(vcorem) i(vpassm) i(vdivm)
tran 0.2n 12u 9u 1n

* STANDING CURRENTS
meas tran vout_before_v avg v(vout) from=9.9u to=10u
meas tran gate_before_v avg v(gate) from=9.9u to=10u
meas tran vin_before_v avg v(vin) from=9.9u to=10u
meas tran ipass_before avg i(vpassm) from=9.9u to=10u
meas tran icore_before avg i(vcorem) from=9.9u to=10u
meas tran idiv_before avg i(vdivm) from=9.9u to=10u

* EDGE TIMES
* Times run from the EN pin's fall through half of VIN. A draw has stopped when it first falls
* to a tenth of its standing value.
let en_share = v(en) / vin_before_v
let gate_share = (v(gate) - gate_before_v) / (vin_before_v - gate_before_v)
let pass_share = i(vpassm) / ipass_before
let core_share = i(vcorem) / icore_before
let div_share = i(vdivm) / idiv_before
meas tran t_en when en_share=0.5 fall=1 td=9.9u
meas tran t_gate10 when gate_share=0.1 rise=1 td=9.9u
meas tran t_gate50 when gate_share=0.5 rise=1 td=9.9u
meas tran t_gate90 when gate_share=0.9 rise=1 td=9.9u
meas tran t_pass10 when pass_share=0.1 fall=1 td=9.9u
meas tran t_core10 when core_share=0.1 fall=1 td=9.9u
meas tran t_div10 when div_share=0.1 fall=1 td=9.9u
let gate_10_ns = (t_gate10 - t_en) * 1e9
let gate_90_ns = (t_gate90 - t_en) * 1e9
let gate_rise_ns = (t_gate90 - t_gate10) * 1e9
let pass_stop_ns = (t_pass10 - t_en) * 1e9
let core_stop_ns = (t_core10 - t_en) * 1e9
let divider_stop_ns = (t_div10 - t_en) * 1e9
print gate_10_ns gate_90_ns gate_rise_ns pass_stop_ns core_stop_ns divider_stop_ns

* CHARGE INTO VOUT
* The first 200 ns from the edge, and the rest of the 2 us that the lift row looks at.
meas tran q_pass_edge integ i(vpassm) from=10u to=10.2u
meas tran q_core_edge integ i(vcorem) from=10u to=10.2u
meas tran q_div_edge integ i(vdivm) from=10u to=10.2u
meas tran q_pass_late integ i(vpassm) from=10.2u to=12u
meas tran q_core_late integ i(vcorem) from=10.2u to=12u
meas tran q_div_late integ i(vdivm) from=10.2u to=12u
meas tran vout_min_v min v(vout) from=10u to=10.2u
meas tran vout_200ns_v find v(vout) at=10.2u
meas tran vout_peak_v max v(vout) from=10u to=12u
let pass_edge_pc = q_pass_edge * 1e12
let core_edge_pc = q_core_edge * 1e12
let divider_edge_pc = q_div_edge * 1e12
let net_edge_pc = (q_pass_edge - q_core_edge - q_div_edge) * 1e12
let pass_late_pc = q_pass_late * 1e12
let core_late_pc = q_core_late * 1e12
let divider_late_pc = q_div_late * 1e12
let net_late_pc = (q_pass_late - q_core_late - q_div_late) * 1e12
let dip_mv = (vout_before_v - vout_min_v) * 1000
let lift_200ns_mv = (vout_200ns_v - vout_before_v) * 1000
let lift_mv = (vout_peak_v - vout_before_v) * 1000
let pass_standing_ua = ipass_before * 1e6
let core_standing_ua = icore_before * 1e6
let divider_standing_ua = idiv_before * 1e6
print gate_before_v vin_before_v pass_standing_ua core_standing_ua divider_standing_ua
print pass_edge_pc core_edge_pc divider_edge_pc net_edge_pc dip_mv lift_200ns_mv
print pass_late_pc core_late_pc divider_late_pc net_late_pc lift_mv
.endc
.end
