* pass array characteristic for the model fit
VIN VIN 0 {vdd}
VOUT VOUT 0 {vout_pass}
VG GATE 0 PWL(0 {vdd - 0.3} 10u {vdd - 1.3})
XPASS VIN GATE VOUT flareg_pass

.control
save v(gate) i(vout)
set wr_singlescale
set wr_vecnames
tran 20n 10u
wrdata pass.dat v(gate) i(vout)
.endc
.end
