.include flareg_inbuf.spice

.subckt flareg_divider VOUT VFB VSS VIN EN TRIM0 TRIM1 TRIM2 TRIM3

* LOGIC INPUTS
* EN and the code come from a logic rail that need not be VIN, so each enters through a buffer
* on VIN. The tree, the switches and the complement inverters see only the buffered levels.
XBUFEN EN EN_BUF EN_BUFB VIN VSS flareg_inbuf
XBUF0 TRIM0 TRIM0_BUF TRIM0_BUFB VIN VSS flareg_inbuf
XBUF1 TRIM1 TRIM1_BUF TRIM1_BUFB VIN VSS flareg_inbuf
XBUF2 TRIM2 TRIM2_BUF TRIM2_BUFB VIN VSS flareg_inbuf
XBUF3 TRIM3 TRIM3_BUF TRIM3_BUFB VIN VSS flareg_inbuf

* ENABLE AND CODE COMPLEMENTS
XIEP ENB EN_BUF VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEN ENB EN_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P TB0 TRIM0_BUF VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI0N TB0 TRIM0_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P TB1 TRIM1_BUF VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N TB1 TRIM1_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P TB2 TRIM2_BUF VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N TB2 TRIM2_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P TB3 TRIM3_BUF VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N TB3 TRIM3_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN CUT
* Both ends of the string open while EN is low, so the output keeps its charge and nothing
* flows from VIN. The ratio current flows through both switches, but their resistances are
* alike (about 70 and 40 ohm) and enter the ratio with opposite signs, 10 uV at VOUT an ohm.
XCT TOP ENB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt W=100 L=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48   $ lvt, Vsg is only VOUT
XCB BOT EN_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* VFB HOLD
* While disabled the core ties VC_AMP and the soft-start ramp to VFB, and its M1 replica
* charges them from VOUT. With the string open, VFB climbed towards VOUT within tens of
* microseconds (0.77 V at tt, 1.87 V at ff_hot after 40 us), so an enable restarted the ramp
* above VREF and VOUT rose 300 mV past its final value. An NMOS diode in series with the
* replica holds VFB below VREF, near VOUT/2.
XHS VFB ENB HOLD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHD HOLD HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ the replica's size

* TOP STRING
* Six 10 kohm segments a string, 10 uA at 1.2 V. The kit draws res_high_po at 0.35, 0.69,
* 1.41, 2.85 and 5.73 um only. By the kit's mismatch coefficients, 1.41 um gives 1.5 mV at VFB
* (3 sigma, heads included) against the 2 mV allowed, where 0.69 um gives 3.2 mV and 2.85 um
* would need segments 86 um long. L = 39.93 um keeps the simulated segment of 9.47 kohm at
* tt; it is longer than 28 um scaled by the width because the heads' resistance falls with it.
XRT1 TOP T1 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRT6 T5 P0 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93

* TAP CHAIN
* 16 steps of 230 ohm, tap Pk for code k, so a higher code gives a higher output. Code 8 sits
* in the middle and keeps the plain 6 + 6 ratio. Steps of about 4.7 mV span -36 to +34 mV,
* which covers the untrimmed output at every corner with three sigma of mismatch (-30 mV at
* the low end).
XRP01 P0 P1 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP02 P1 P2 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP03 P2 P3 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP04 P3 P4 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP05 P4 P5 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP06 P5 P6 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP07 P6 P7 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP08 P7 P8 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP09 P8 P9 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP10 P9 P10 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP11 P10 P11 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP12 P11 P12 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP13 P12 P13 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP14 P13 P14 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP15 P14 P15 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8
XRP16 P15 B0 VSS sky130_fd_pr__res_high_po W=5.73 L=2.8

* BOTTOM STRING
XRB1 B0 B1 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRB2 B1 B2 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRB3 B2 B3 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRB4 B3 B4 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRB5 B4 B5 VSS sky130_fd_pr__res_high_po W=1.41 L=39.93
XRB6 B5 BOT VSS sky130_fd_pr__res_high_po W=1.41 L=39.93

* TAP SELECT
* A tree of transmission gates, TRIM0 nearest the taps. No current flows towards the
* amplifier's gates, so the gates' resistance stays out of the ratio. The NMOS passes the
* whole range of VFB; the PMOS adds little below 1 V.

* TRIM0
XA00N P0 TB0 M10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA00P P0 TRIM0_BUF M10 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA01N P1 TRIM0_BUF M10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA01P P1 TB0 M10 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA02N P2 TB0 M11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA02P P2 TRIM0_BUF M11 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA03N P3 TRIM0_BUF M11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA03P P3 TB0 M11 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA04N P4 TB0 M12 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA04P P4 TRIM0_BUF M12 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA05N P5 TRIM0_BUF M12 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA05P P5 TB0 M12 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA06N P6 TB0 M13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA06P P6 TRIM0_BUF M13 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA07N P7 TRIM0_BUF M13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA07P P7 TB0 M13 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA08N P8 TB0 M14 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA08P P8 TRIM0_BUF M14 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA09N P9 TRIM0_BUF M14 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA09P P9 TB0 M14 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA10N P10 TB0 M15 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA10P P10 TRIM0_BUF M15 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA11N P11 TRIM0_BUF M15 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA11P P11 TB0 M15 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA12N P12 TB0 M16 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA12P P12 TRIM0_BUF M16 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA13N P13 TRIM0_BUF M16 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA13P P13 TB0 M16 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA14N P14 TB0 M17 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA14P P14 TRIM0_BUF M17 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA15N P15 TRIM0_BUF M17 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA15P P15 TB0 M17 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM1
XB00N M10 TB1 M20 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB00P M10 TRIM1_BUF M20 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB01N M11 TRIM1_BUF M20 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB01P M11 TB1 M20 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB02N M12 TB1 M21 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB02P M12 TRIM1_BUF M21 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB03N M13 TRIM1_BUF M21 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB03P M13 TB1 M21 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB04N M14 TB1 M22 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB04P M14 TRIM1_BUF M22 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB05N M15 TRIM1_BUF M22 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB05P M15 TB1 M22 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB06N M16 TB1 M23 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB06P M16 TRIM1_BUF M23 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB07N M17 TRIM1_BUF M23 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB07P M17 TB1 M23 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM2
XC00N M20 TB2 M30 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC00P M20 TRIM2_BUF M30 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC01N M21 TRIM2_BUF M30 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC01P M21 TB2 M30 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC02N M22 TB2 M31 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC02P M22 TRIM2_BUF M31 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC03N M23 TRIM2_BUF M31 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC03P M23 TB2 M31 VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM3
XD00N M30 TB3 VFB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD00P M30 TRIM3_BUF VFB VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD01N M31 TRIM3_BUF VFB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD01P M31 TB3 VFB VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDFORWARD CAPACITOR
* cancels the pole of the string against the amplifier input (0.2 pF would make the ratio
* flat); 0.4 pF leaves a small lead that adds a few degrees to the main loop at 0.1 mA. It
* stays on VFB, after the tap select, so that the amplifier sees it as before.
XCF VOUT VFB sky130_fd_pr__cap_mim_m3_1 W=14 L=14
.ends flareg_divider
