.subckt flareg_pass VIN GATE VOUT
* 12 units of 115 um, 5.75 um fingers
* 1.38 mm carries 20 mA at ss, -40 C, VIN 1.60 V with GATE at 0.33 V
* L 0.18 rather than the minimum, because the leakage into a held output at 1.2 V sets its
* drift: 0.32 uA at ff, 125 C against 16.3 uA at L 0.15. The cost is about a third more gate
* charge (1.33 against 1.02 pC from VIN to 20 mA at tt), and with the lvt Miller switch of that
* comparison the worst phase margins fell from 62.3 to 58.6 degrees (main loop) and from 60.7 to
* 55.3 (boost loop). The load step moves by
* at most 6.3 mV and the supply rejection at 10 kHz gains up to 2.5 dB. The kit's generator
* spaces L 0.15 fingers as for 0.185 um, so the drawn array keeps its size.
XP01 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP02 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP03 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP04 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP05 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP06 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP07 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP08 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP09 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP10 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP11 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
XP12 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=115 L=0.18 nf=20 ad=16.675 as=18.3425 pd=120.8 ps=132.88
.ends flareg_pass
