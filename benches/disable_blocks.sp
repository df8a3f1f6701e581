* flareg held output at the disable edge, the core's blocks and capacitors apart
.param iload=0
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
.param disch=0
VENS ENS 0 PWL(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)
REN ENS EN 1k

* BLOCKS
* As in flareg_core.spice and flareg.spice, with each block's VOUT through its own ammeter.
* Inner nodes are read by their schematic names, so this bench runs with --schematic.
XBUFEN EN EN_BUF EN_BUFB VIN 0 flareg_inbuf
XBUFDISCH DISCH DISCH_BUF DISCH_BUFB VIN 0 flareg_inbuf
XBIAS VIN 0 EN_BUF DISCH_BUF ENB TRACK HOLD HOLDB DOFF VBN VBP flareg_bias
XFVF VIN 0 VFVF VC GATE VBN VBP EN_BUF ENB HOLD HOLDB DOFF flareg_fvf
VFVFM VOUT VFVF 0
XAMP VIN 0 VREF VFB VC VAMP VBN VBP EN_BUF ENB TRACK HOLD flareg_amp
VAMPM VOUT VAMP 0
XSLEW VIN 0 VSLEW GATE VBN VBP EN_BUF ENB flareg_slew
VSLEWM VOUT VSLEW 0
XPASS VIN GATE VPASS flareg_pass
VPASSM VPASS VOUT 0
XDIV VDIV VFB 0 VIN EN TRIM0 TRIM1 TRIM2 TRIM3 flareg_divider
VDIVM VOUT VDIV 0
CLOAD VOUT 0 200p

.control
save v(vout) v(gate) v(en) v(vin) v(hold) v(xfvf.cmp) v(xslew.p) v(xslew.s) v(xamp.dl) i(vfvfm) i(vampm) i(vslewm) i(vpassm) i(vdivm) @m.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2n 12u 9u 1n

* EDGE TIMES
meas tran vin_before_v avg v(vin) from=9.9u to=10u
meas tran im1_before avg @m.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id] from=9.9u to=10u
meas tran iamp_before avg i(vampm) from=9.9u to=10u
let en_share = v(en) / vin_before_v
let hold_share = v(hold) / vin_before_v
let m1_share = @m.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id] / im1_before
let amp_share = i(vampm) / iamp_before
meas tran t_en when en_share=0.5 fall=1 td=9.9u
meas tran t_hold when hold_share=0.5 rise=1 td=9.9u
meas tran t_m1 when m1_share=0.1 fall=1 td=9.9u
meas tran t_amp when amp_share=0.1 fall=1 td=9.9u
let hold_ns = (t_hold - t_en) * 1e9
let m1_stop_ns = (t_m1 - t_en) * 1e9
let amp_stop_ns = (t_amp - t_en) * 1e9
let m1_standing_ua = abs(im1_before) * 1e6
let amp_standing_ua = iamp_before * 1e6
print hold_ns m1_stop_ns amp_stop_ns m1_standing_ua amp_standing_ua

* CHARGE INTO VOUT
* Each block's charge out of VOUT, and the charge that each capacitor on VOUT gives back
* as its inner plate moves (Miller 29 pF to CMP, slew 20 pF to S and 5.5 pF to P, boost
* amplifier 3.6 pF to DL).
meas tran q_fvf_edge integ i(vfvfm) from=10u to=10.2u
meas tran q_amp_edge integ i(vampm) from=10u to=10.2u
meas tran q_slew_edge integ i(vslewm) from=10u to=10.2u
meas tran q_fvf_late integ i(vfvfm) from=10.2u to=12u
meas tran q_amp_late integ i(vampm) from=10.2u to=12u
meas tran q_slew_late integ i(vslewm) from=10.2u to=12u
let fvf_edge_pc = q_fvf_edge * 1e12
let amp_edge_pc = q_amp_edge * 1e12
let slew_edge_pc = q_slew_edge * 1e12
let fvf_late_pc = q_fvf_late * 1e12
let amp_late_pc = q_amp_late * 1e12
let slew_late_pc = q_slew_late * 1e12
print fvf_edge_pc amp_edge_pc slew_edge_pc fvf_late_pc amp_late_pc slew_late_pc

let miller = v(vout) - v(xfvf.cmp)
let slew_s = v(vout) - v(xslew.s)
let slew_p = v(vout) - v(xslew.p)
let amp_dl = v(vout) - v(xamp.dl)
meas tran miller_0 avg miller from=9.9u to=10u
meas tran miller_1 find miller at=10.2u
meas tran miller_2 find miller at=12u
meas tran slew_s_0 avg slew_s from=9.9u to=10u
meas tran slew_s_1 find slew_s at=10.2u
meas tran slew_p_0 avg slew_p from=9.9u to=10u
meas tran slew_p_1 find slew_p at=10.2u
meas tran amp_dl_0 avg amp_dl from=9.9u to=10u
meas tran amp_dl_1 find amp_dl at=10.2u
meas tran cmp_before_v avg v(xfvf.cmp) from=9.9u to=10u
meas tran cmp_200ns_v find v(xfvf.cmp) at=10.2u
meas tran cmp_2us_v find v(xfvf.cmp) at=12u
let miller_edge_pc = 29 * (miller_0 - miller_1)
let miller_late_pc = 29 * (miller_1 - miller_2)
let slew_s_edge_pc = 20 * (slew_s_0 - slew_s_1)
let slew_p_edge_pc = 5.5 * (slew_p_0 - slew_p_1)
let amp_dl_edge_pc = 3.6 * (amp_dl_0 - amp_dl_1)
print miller_edge_pc miller_late_pc slew_s_edge_pc slew_p_edge_pc amp_dl_edge_pc
print cmp_before_v cmp_200ns_v cmp_2us_v
.endc
.end
