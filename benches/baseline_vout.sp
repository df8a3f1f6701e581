* Plain FVF baseline DC output at 1 mA
.include ../cells/flareg_baseline.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
.include baseline_reference.sp

XDUT VIN 0 VOUT VC EN flareg_baseline

* LOAD
CLOAD VOUT 0 200p
ILOAD VOUT 0 1m

* The operating point is followed by 4 us of settling, because a failed
* operating point falls back to a transient one and may not be settled.
.control
save v(vout) v(vc) v(xdut.gate) @m.xdut.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xfvf.xmsb.msky130_fd_pr__nfet_01v8[id]
tran 5n 4u
meas tran vout avg v(vout) from=3u to=4u
meas tran vc_v avg v(vc) from=3u to=4u
meas tran gate_v avg v(xdut.gate) from=3u to=4u
meas tran i1 avg @m.xdut.xfvf.xm1.msky130_fd_pr__pfet_01v8_lvt[id] from=3u to=4u
meas tran pulldown avg @m.xdut.xfvf.xmsb.msky130_fd_pr__nfet_01v8[id] from=3u to=4u
let error_mv = (vout - 1.2) * 1000
let vsg1_v = vout - vc_v
let i1_ua = abs(i1) * 1e6
let pulldown_ua = abs(pulldown) * 1e6
print error_mv vsg1_v i1_ua pulldown_ua
.endc
.end
