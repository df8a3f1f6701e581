* flareg logic input buffer alone
.include ../cells/flareg_inbuf.spice

* TRANSFER CURVES
* One buffer on each supply extreme, both driven from the swept input.
VLOW VINLOW 0 1.62
VHIGH VINHIGH 0 1.98
VSWEEP IN 0 0
XLOW IN OUTLOW OUTBLOW VINLOW 0 flareg_inbuf
XHIGH IN OUTHIGH OUTBHIGH VINHIGH 0 flareg_inbuf

* DELAY
* A 1.62 V logic edge through 1 kohm, as the regulator benches drive EN, into the core's
* enable net: about 0.15 pF of wire and 0.1 pF of gates.
VSUP SUP 0 {vdd}
VEDGE EDGE 0 PULSE(0 1.62 10n 1n 1n 40n 100n)
REDGE EDGE DIN 1k
XDELAY DIN DOUT DOUTB SUP 0 flareg_inbuf
CLOAD DOUT 0 0.25p
BSHARE SHARE 0 V = v(dout) / v(sup)   $ output as a share of its supply

.control
save v(outblow) v(outbhigh) v(outlow) v(outhigh) i(vlow) i(vhigh)
dc VSWEEP 0 1.98 1m

* THRESHOLDS
* The threshold is the input that puts the output at half the supply, VIL and VIH the inputs
* at the first stage's two points of unity gain.
meas dc vm_low_v when v(outlow)=0.81
meas dc vm_high_v when v(outhigh)=0.99
let gain_low = deriv(v(outblow))
let gain_high = deriv(v(outbhigh))
meas dc vil_low_v when gain_low=-1 cross=1
meas dc vih_low_v when gain_low=-1 cross=2
meas dc vil_high_v when gain_high=-1 cross=1
meas dc vih_high_v when gain_high=-1 cross=2
let vil_v = min(vil_low_v, vil_high_v)
let vih_v = max(vih_low_v, vih_high_v)
print vil_v vih_v

* SUPPLY CURRENT
* VIN at 1.98 V and the input at a 1.62 V logic high
meas dc ihigh find i(vhigh) at=1.62
let i_low_high_na = -ihigh * 1e9
print i_low_high_na

save v(din) v(share)
tran 10p 100n
meas tran trise trig v(din) val=0.81 rise=1 targ v(share) val=0.5 rise=1
meas tran tfall trig v(din) val=0.81 fall=1 targ v(share) val=0.5 fall=1
let delay_rise_ns = trise * 1e9
let delay_fall_ns = tfall * 1e9
print delay_rise_ns delay_fall_ns
.endc
.end
