* flareg pass array gate charge from VIN down to the level that carries 20 mA, VOUT at 1.2 V
.include ../cells/flareg_pass.spice

* SUPPLY
.include supply.inc

* GATE falls from VIN by 1.6 V in 1.6 us through an ammeter.
VGATE DRIVE 0 PWL(0 {vdd} 0.1u {vdd} 1.7u {vdd - 1.6})
VGATEM DRIVE GATE 0
XPASS VIN GATE VOUT flareg_pass
VOUT VOUT 0 1.2

.control
save i(vgatem) i(vout) v(gate)
tran 1n 1.8u
meas tran t_20ma when i(vout)=0.02 rise=1
meas tran gate_20ma_v find v(gate) at=t_20ma
meas tran q_gate integ i(vgatem) from=0.1u to=t_20ma
let gate_charge_pc = abs(q_gate) * 1e12
print gate_charge_pc gate_20ma_v
.endc
.end
