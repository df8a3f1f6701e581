flareg_bias enable start-up
.include ../cells/flareg_bias.spice

* SUPPLY
VSUP sup 0 {vdd}
RSUP sup supl 1
LSUP supl vin 1n
VIQ vin vinb 0   $ block supply only, the loads sit on vin

* ENABLE
VEN endrive 0 pulse(0 {vdd} 200n 1n 1n 1 2)
REN endrive en 1k

VDISCH disch 0 {vdd}
XDUT vinb 0 en disch enb track hold holdb doff vbn vbp flareg_bias
CENB enb 0 50f

* NMOS UNIT LOADS
VDRAIN drain 0 0.9
VUNIT drain dunit 0
XLN0 dunit vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN1 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN2 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN3 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN4 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN5 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN6 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN7 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN8 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN9 drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS UNIT LOADS
VPUNIT punit drain 0
XLP0 punit vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP1 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP2 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP3 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP4 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP5 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP6 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP7 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP8 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLP9 drain vbp vin vin sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save v(en) i(vunit) i(vpunit) i(viq)
tran 2n 8u

* FINAL VALUES
* Averaged over the last microsecond because the supply inductor leaves a small step-to-step ripple.
meas tran en_high find v(en) at=8u
meas tran ibias_end avg i(vunit) from=7u to=8u
meas tran ipbias_end avg i(vpunit) from=7u to=8u
meas tran iq_end avg i(viq) from=7u to=8u

* START-UP TIME
* The target never drops below 1.8 uA, so a core left at zero current fails the measure.
let target = 0.9*ibias_end
if target < 1.8e-6
  let target = 1.8e-6
end
let en_half = en_high/2
meas tran t_start trig v(en) val=$&en_half rise=1 targ i(vunit) val=$&target rise=1

let t_start_us = t_start*1e6
let ibias_ua = ibias_end*1e6
let ipbias_ua = ipbias_end*1e6
let iq_bias_ua = iq_end*1e6
print ibias_ua ipbias_ua iq_bias_ua
print t_start_us
.endc

.end
