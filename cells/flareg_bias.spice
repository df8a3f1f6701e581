.subckt flareg_bias VIN VSS EN DISCH ENB TRACK HOLD HOLDB DOFF VBN VBP

* ENABLE INVERTER
XMI1 ENB EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ ENB fans out to ten gates
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the PMOS, balanced edges

* BETA MULTIPLIER
* MP2 is slightly narrower than the unit because it sits at a larger Vsd than MP1.
* This keeps the VBN and VBP diodes at the same current, so both unit mirrors read 10 uA at tt.
XMP1 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ unit PMOS diode
XMP2 VBN VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=7.7 L=1 nf=1 ad=2.233 as=2.233 pd=15.98 ps=15.98   $ unit less CLM offset
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit NMOS diode
XMN2A VBP VBN RES_TOP VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit, one of four (K = 4)
XMN2B VBP VBN RES_TOP VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit, one of four
XMN2C VBP VBN RES_TOP VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit, one of four
XMN2D VBP VBN RES_TOP VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit, one of four

* SOURCE RESISTOR
XR1 RES_TOP RES1 VSS sky130_fd_pr__res_high_po W=0.69 L=2.92   $ 1.9 kohm, four set 10 uA at tt
XR2 RES1 RES2 VSS sky130_fd_pr__res_high_po W=0.69 L=2.92   $ 1.9 kohm segment
XR3 RES2 RES3 VSS sky130_fd_pr__res_high_po W=0.69 L=2.92   $ 1.9 kohm segment
XR4 RES3 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=2.92   $ 1.9 kohm segment

* POWER DOWN
XMD1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ short, clamps VBN quickly
XMD2 VBP EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ short, clamps VBP quickly

* START-UP
* KICK is high only while VBN is near VSS. In operation its pull-up still draws about 15 nA at tt (80 nA at ff, 125 C).
XMS1 KICK VBN STACK VIN sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ longest bin, weak pull-up
XMS2 STACK VBN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ stacked to halve it
XMS3 KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ outruns the pull-up early
XMS4 VBP KICK TAIL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ start-up device, weak to limit overshoot
XMS5 TAIL EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ short enable switch

* OFF-STATE LOGIC
* HOLD is high while disabled with DISCH low. With DISCH high, DOFF rises with the disable and
* stays high through the TRACK window after the enable, because GATE falls from VIN through the
* Miller capacitor before the pass array conducts and would drag a released output below VSS.
* EN still raises it, since TRACK rises some ns after the disable and GATE's return to VIN would
* lift the output in that time.
XMJ1 DISCHB DISCH VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ2 DISCHB DISCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH1 HS1 EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ NOR pull-ups stacked, twice as wide
XMH2 HOLD DISCH HS1 VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3 HOLD EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH4 HOLD DISCH VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK1 HOLDB HOLD VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the Miller switch's NMOS
XMK2 HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 DS1 EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD7 DS1 TRACKB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as XMD3
XMD4 DOFF DISCHB DS1 VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5 DOFF EN DS2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD8 DS2 TRACKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ stacked at XMD5's width, the release at TRACK's fall need not be fast
XMD6 DOFF DISCHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRACKING DELAY
* TRACK stays high for 0.55 to 1.04 us after EN rises (0.70 us at tt), so that the soft-start
* ramp and VC follow the reconnected divider before they are released. While disabled the string
* is open and VFB drifts, so a ramp released at the enable edge started from a stale VFB.
XMT1 DLY EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ recharges DLY at once on a disable
XMT2 DLR EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT1 DLY DLR1 VSS sky130_fd_pr__res_high_po W=0.35 L=40   $ eight give about 290 kohm
XRT2 DLR1 DLR2 VSS sky130_fd_pr__res_high_po W=0.35 L=40
XRT3 DLR2 DLR3 VSS sky130_fd_pr__res_high_po W=0.35 L=40
XRT4 DLR3 DLR4 VSS sky130_fd_pr__res_high_po W=0.35 L=40
XRT5 DLR4 DLR5 VSS sky130_fd_pr__res_high_po W=0.35 L=40
XRT6 DLR5 DLR6 VSS sky130_fd_pr__res_high_po W=0.35 L=40
XRT7 DLR6 DLR7 VSS sky130_fd_pr__res_high_po W=0.35 L=40
XRT8 DLR7 DLR VSS sky130_fd_pr__res_high_po W=0.35 L=40
XCT1 DLY VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30   $ one core unit, 1.8 pF
XMT3 TRACKB DLY VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, limits the crowbar on the slow edge
XMT4 TRACKB DLY VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 TRACK TRACKB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 TRACK TRACKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends flareg_bias
