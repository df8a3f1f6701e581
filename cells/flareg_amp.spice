.subckt flareg_amp VIN VSS VREF VFB VC_AMP VOUT VBN VBP EN ENB

* SOFT START
* The amplifier's copy of VREF rises with a 1 us time constant, so that the loop stays closed
* through start-up instead of VOUT running through 1.2 V with VC at its upper rail.
XRS1 VREF RS1 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS4 RS3 RS4 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS5 RS4 RS5 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS6 RS5 RS6 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS7 RS6 RS7 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS8 RS7 RS8 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS9 RS8 RS9 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRS10 RS9 VREFI VSS sky130_fd_pr__res_high_po W=0.35 L=16
XCS1 VREFI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ ramp unit, three make 5.5 pF
XCS2 VREFI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ ramp unit
XCS3 VREFI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ ramp unit
* discharges the ramp while EN is low, so every enable starts from zero
XSS VREFI ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* three bias units, 30 uA, wide lvt for 0.2 V of headroom at ss, -40 C
XMT1 TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* 60 um2 each, near weak inversion; wider would lower the tail and starve the output side at ff, 125 C
XMA1 DL VREFI TAIL VIN sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=6 ad=8.7 as=11.6 pd=35.8 ps=47.6
XMA2 VC_AMP VFB TAIL VIN sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=6 ad=8.7 as=11.6 pd=35.8 ps=47.6

* MIRROR LOAD
* long, because VC_AMP sits up to 0.4 V away from DL over the corners
XML1 DL DL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32
XML2 VC_AMP DL VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32

* M1 REPLICA
* near M1's current density on about 1/30 of its current, so the balanced output is VOUT - Vsg1
* and the gain is gm of the pair over gm of the replica; the long L makes up for its small W
XMR VC_AMP VC_AMP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the replica's current leaves through a long bias device, about 1/10 of a unit
XMX VC_AMP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DISABLE
XSL DL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends flareg_amp
