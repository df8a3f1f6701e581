.subckt flareg_slew VIN VSS VOUT GATE VBN VBP EN ENB
* VBP is not used here.

* COUPLING CAPACITORS
* 30 um units, the largest the kit's generator draws
XCA1 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit, eleven make 20 pF
XCA2 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA3 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA4 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA5 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA6 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA7 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA8 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA9 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA10 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCA11 VOUT S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct1 unit
XCB1 VOUT P sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct2 unit, three make 5.5 pF against 0.35 pF of mirror gates
XCB2 VOUT P sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct2 unit
XCB3 VOUT P sky130_fd_pr__cap_mim_m3_1 W=30 L=30 ; Ct2 unit

* COMMON-GATE SINK
XMT1 GATE G1 S VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; short L, weak inversion at 10 uA
XMS S NG VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=1 nf=4 ad=12.76 as=12.76 pd=90.32 ps=90.32 ; XMD plus 10 percent for its 0.1 V drain

* PMOS MIRROR
XMB2 P VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bias unit, 10 uA
XMT2 P P VIN VIN sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; wide for gm/Id, L 0.5 for match
XMT3A G1 P VIN VIN sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; XMT2 unit, three give 30 uA
XMT3B G1 P VIN VIN sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; XMT2 unit
XMT3C G1 P VIN VIN sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; XMT2 unit
XMX NX P VIN VIN sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16 ; XMT2 unit, drain near G1 like XMT3

* REPLICA SINKS
* XMB4 sinks two copies of the XMX current from the three that XMT3 delivers,
* so the 10 uA left for XMT4 carries the mirror error once, not three times.
* XRF and the sink gates filter NG over about 100 ns, which holds the
* subtraction at its standing value while P moves during a dip.
XMD NX NX VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; weak inversion, saturates near 0.1 V
XRF NX NG VSS sky130_fd_pr__res_high_po W=0.35 L=100 ; about 100 kohm
XMB4A G1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; XMD unit, two take 20 uA
XMB4B G1 NG VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; XMD unit

* GATE LIFT
* XRG turns the mirror's dip current into gate lift (A_T near 9 instead of
* gm_t3/gm_t4 near 2). Its drop at the standing 10 uA also places S near 0.1 V.
XRG G1 D4 VSS sky130_fd_pr__res_high_po W=0.35 L=14 ; about 15 kohm
XMT4 D4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; XMT1 size, same density at 10 uA

* DISABLE CLAMPS
XMCG G1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, off when enabled
XMCS S ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds S while VOUT collapses
XMCP P EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, off when enabled

.ends flareg_slew
