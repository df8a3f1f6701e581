* pass array off, its gate at VIN, leakage into VOUT at 0 V and at the regulated output, for the model fit
VIN VIN 0 {vdd}
VOUT VOUT 0 PWL(0 0 2u 0 2.01u {vout0})
XPASS VIN VIN VOUT flareg_pass

.control
save i(vout)
tran 10n 4u
meas tran leak_zero_a avg i(vout) from=1u to=2u
meas tran leak_high_a avg i(vout) from=3u to=4u
.endc
.end
