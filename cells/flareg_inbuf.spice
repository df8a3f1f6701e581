.subckt flareg_inbuf IN OUT OUTB VIN VSS

* INPUT STAGE
* A logic high can sit 0.36 V below VIN, where a standard PMOS would still conduct. The
* high-threshold PMOS is off there, and the NMOS is sized against it for a threshold between
* the rails of the logic range at both supply extremes.
XMP1 OUTB IN VIN VIN sky130_fd_pr__pfet_01v8_hvt W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ long enough that the buffer draws under 0.3 nA with the input 0.36 V below VIN at ff, 125 C
XMN1 OUTB IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ a quarter of the PMOS's W/L: threshold 0.57 to 0.88 V at the five corners

* OUTPUT STAGE
XMP2 OUT OUTB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the core's enable net, about 0.25 pF
XMN2 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the PMOS, balanced edges

.ends flareg_inbuf
