* flareg pass array off, leakage into VOUT held at 0 V and at 1.2 V
.include ../cells/flareg_pass.spice

* SUPPLY
.include supply.inc

* The gate sits at the VIN pin, as the core holds it while disabled. VOUT steps from 0 V
* to 1.2 V at 2 us.
XPASS VIN VIN VOUT flareg_pass
VOUT VOUT 0 PWL(0 0 2u 0 2.01u 1.2)

.control
save i(vout)
tran 10n 4u
meas tran ileak_0 avg i(vout) from=1u to=2u
meas tran ileak_1v2 avg i(vout) from=3u to=4u
let leak_0v_ua = ileak_0 * 1e6
let leak_1v2_ua = ileak_1v2 * 1e6
print leak_0v_ua leak_1v2_ua
.endc
.end
