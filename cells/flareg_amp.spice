.subckt flareg_amp VIN VSS VREF VFB VC_AMP VOUT VBN VBP EN ENB TRACK HOLD

* SOFT START
* The amplifier's copy of VREF rises with a 1 us time constant, so that the loop stays closed
* through start-up instead of VOUT running through 1.2 V with VC at its upper rail.
XSV VREF EN RS0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ opens the string while disabled
XRS1 RS0 RS1 VSS sky130_fd_pr__res_high_po W=0.35 L=16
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
* While disabled the ramp follows VFB, so an enable starts from the present output: from zero
* on a cold start, and from the regulated value when EN is lowered only briefly.
XSS VREFI TRACK VFB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* two bias units, 20 uA, with the pair's wells on the tail for 0.28 V of headroom at sf, -40 C
XMT1 TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* Each half runs into its own NMOS diode, so the pair's drains sit one Vgs above VSS at every
* corner instead of at VC, which at fs, 125 C came within 0.17 V of the tail.
XMA1 DL VREFI TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=6 ad=8.7 as=11.6 pd=35.8 ps=47.6
XMA2 DR VFB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=60 L=1 nf=6 ad=8.7 as=11.6 pd=35.8 ps=47.6

* DIODE LOADS
XMLL DL DL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32   $ lvt and wide, DL stays near 0.5 V at every corner
XMLR DR DR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32   $ same as XMLL

* OUTPUT MIRRORS
* The reference side sinks from VC_AMP directly. The feedback side is turned over by a PMOS
* mirror and sources into VC_AMP, so VC_AMP falls as VFB rises, as in the plain FVF.
XMNO VC_AMP DL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32   $ copy of XMLL
XMNF PD DR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32   $ copy of XMLR
* The PMOS mirror runs from VOUT, not VIN: from VIN its drain-source change with the supply
* cost 17 dB of supply rejection. Weak inversion keeps it saturated with VOUT - VC at 0.4 V.
XMPD PD PD PS VOUT sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=20.32 ps=30.48
XMPO VC_AMP PD PS VOUT sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=4.64 as=6.96 pd=20.32 ps=30.48   $ copy of XMPD
* The mirror's sources are cut from VOUT in the hold state. At Vsg = 0 the lvt pair still let a
* held output lift VC from 0.72 V to VOUT within 6 us at ff, 125 C.
XSPS PS HOLD VOUT VOUT sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74   $ about 90 ohm, 2 mV at the standing 20 uA

* RELEASE KICK
* A rising VOUT lifts DL through 3.6 pF, so XMNO pulls VC down within a few ns of a load release
* and M1 and the release boost turn on before the amplifier's own slewing would let them.
XCK1 VOUT DL sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCK2 VOUT DL sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* START BALANCE
* DL must charge the kick capacitor before XMNO conducts, and alone it came up about 200 ns
* after DR at an enable, while XMPO drove VC to VOUT and the low-I1 pull-down took GATE low.
* One kick unit on DR while TRACK is high halves that lag. Both halves equal left GATE where
* the reconnected Miller plate put it, about 45 mV high, and a held output fell 100 mV.
XCB VSS KS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XSB KS TRACK DR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT DAMPING
* 50 kohm and 1 pF on VC. Without them the boost loop rang at 12 MHz while the soft start
* ramped VOUT, and the main loop's margin at 1 mA was 9 degrees lower at ss, 1.62 V, 125 C.
XRV1 VC_AMP RV1 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRV2 RV1 RV2 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XRV3 RV2 RV3 VSS sky130_fd_pr__res_high_po W=0.35 L=16
XCV RV3 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* M1 REPLICA
* near M1's current density on about 1/30 of its current, so the balanced output is VOUT - Vsg1
* and the gain is gm of the pair over gm of the replica; the long L makes up for its small W
XMR VC_AMP VC_AMP RSRC VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cut in the hold state, where with VC_AMP at VFB it drew about 1 uA from a held output
XMRS RSRC HOLD VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the replica's current leaves through a long bias device, about 1/10 of a unit
XMX VC_AMP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* DISABLE
XSL DL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR DR ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The mirror's gate goes to its sources while disabled, so that XMPO cannot conduct.
XPU PD EN PS VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends flareg_amp
