.subckt flareg_fvf VIN VSS VOUT VC_M1 GATE VBN VBP EN ENB HOLD HOLDB DOFF

* CONTROL TRANSISTOR AND CASCODE
* M1 at about 38 uA, lvt so that VC clears the amplifier's NMOS load at ss, -40 C, and narrow so that
* its Vsg keeps the amplifier's output device saturated at ff, 125 C
XM1 D1 VC_M1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=7.16 ps=14.32
* cascode gate at VSS, so D1 sits one Vsg above ground and M1 keeps 0.5 V of Vsd. HOLD takes it
* to VIN in the hold state, so that M1 draws nothing from a held output.
XMC D2 HOLD D1 VIN sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=24.3 ps=36.4

* RELEASE BOOST
* Regular-Vt device on M1's gate. At the operating point its Vsg is 0.45 to 0.8 V, below threshold,
* so the loop gain is unchanged. When VOUT jumps and the amplifier drives VC to its rail it adds
* 1 to 2 mA to the mirror input. The drain goes to D2 because the cascode drops out at that current.
XM1B D2 VCB VOUT VOUT sky130_fd_pr__pfet_01v8 W=80 L=0.2 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28   $ L 0.2 holds the ff, 125 C leakage near 20 uA, L 0.15 leaked three times as much

* NMOS MIRROR 2:1
* The whole K = 0.5 is taken here, so the PMOS diode carries I1/2 instead of I1.
XMN1 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ lvt, wide and short, D2 stays near 1 V at the boost current and its pole high
XMN2 D3 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16   $ half of XMN1

* PMOS MIRROR 1:1
XMP1 D3 D3 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ wide, so the release current up to 1 mA still fits in VIN at 1.62 V
XMP2 GATE D3 VIN VIN sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32   $ same as XMP1

* IB SINK
* About 9 uA at tt. With the slew block's 10 uA standing sink K I1 = 19 uA.
* After a rising load step the slew block's sink is cut for a few hundred ns. Because Ib carries
* most of the GATE sink, I1 and Vsg1 fall less in that time and VOUT stays nearer its final value.
* Long, so that GATE follows VIN through the PMOS mirror rather than VSS, for supply rejection.
XMB GATE VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOW-I1 PULL-DOWN
* After a rising load step M1 is cut off, and Ib alone would have to move the Miller capacitor's
* charge. A copy of I1 (0.3 of it) is taken from 9 uA at node Y, and what is left over, once I1
* falls below about 29 uA (three quarters of its standing value), flows into the diode XMYD and is
* mirrored 5 times onto GATE. At the operating point Y sits at VSS and XMSB is off, so the
* small-signal loop is unchanged. The threshold also stands in for the slew block's standing
* sink while its source node recovers after a rising step, which at 17 uA left VOUT 15 mV low
* for 600 ns at fs, 1.62 V, 125 C. A bang-bang comparator here set up a limit cycle with no load,
* and a multiple of 10 or 15 rang with the boost loop during the soft start at ss, 1.62 V, 125 C.
XMN3 Y D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 0.3 of XMN1
XMTH Y VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=7 L=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58   $ 0.9 of a bias unit
XMYD Y Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB GATE Y VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ five times XMYD

* MILLER COMPENSATION
* 29 pF from VOUT to GATE, with the damping on VC in the amplifier, holds the margin at 1 mA,
* the worst load, above 45 degrees at ss, 1.62 V, 125 C (42 without the damping). More would
* slow the release at fs, 1.62 V, 125 C past the overshoot limit. Drawn as 16 units of 30 um,
* the largest the kit's generator draws.
XCM1 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM2 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM3 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM4 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM5 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM6 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM7 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM8 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM9 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM10 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM11 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM12 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM13 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM14 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM15 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit
XCM16 VOUT CMP sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ Miller unit

* DISABLE
* GATE and the PMOS mirror to VIN while EN is low, to turn the pass device off
XSG GATE EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD D3 EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSY Y ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While disabled, VC is held at VFB and M1 still conducts from a charged output. Holding D2 at
* VSS stops the NMOS mirror, which would otherwise draw M1's current from VIN through XSD.
XSN D2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MILLER SWITCH
* The Miller capacitor's GATE plate is cut in the hold state and keeps its charge, so GATE's
* return to VIN does not lift a held output and its fall at the enable does not drag it down.
* The NMOS is lvt, because at ss, -40 C GATE idles near 0.8 V, where a regular pair leaves a gap.
* The PMOS is regular-Vt: in the hold state it sits at Vsg = 0 with GATE at VIN, and an lvt one
* leaked the cut plate up to VIN within about 1 us at 125 C, which lifted a held output.
XMWN CMP HOLDB GATE VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ about 100 ohm with the PMOS, zero near 50 MHz
XMWP CMP HOLD GATE VIN sky130_fd_pr__pfet_01v8 W=160 L=0.35 nf=16 ad=23.2 as=24.65 pd=169.28 ps=179.86   $ conducts where GATE is high and the NMOS is weak

* RELEASE BOOST GATE
* The release boost follows VC_M1 while enabled. While disabled its gate goes to VOUT, because
* with VC_M1 at VFB it would drain a held output at up to 20 uA at ff, 125 C.
XMGN VC_M1 EN VCB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP VC_M1 ENB VCB VOUT sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGU VCB EN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VC IN THE OFF STATE
* With DISCH high VC goes to VSS with the output, from the disable until TRACK ends. In the hold
* state nothing drives VC, which keeps its regulated value for the next enable. Held at VFB it
* would be 0.15 V above that at ss, -40 C and 0.3 V below it at fs, 125 C, which sets off the
* low-I1 pull-down or raises GATE at the enable.
XSC VC_M1 DOFF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DISCHARGE
* DOFF holds the switch on through the TRACK window after an enable from the discharged state.
* While GATE falls to the pass array's threshold the Miller capacitor's current flows through it,
* and its drop is how far VOUT dips below VSS. The pass array then drives a few mA into it until
* TRACK ends.
XDIS VOUT DOFF VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   $ three times the width a discharge alone needs, 57 ohm at tt, for a dip within 10 mV (8.4 mV at ss_hot)
.ends flareg_fvf
