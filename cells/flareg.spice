.include flareg_core.spice
.include flareg_pass.spice
.include flareg_divider.spice

.subckt flareg VIN VSS VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3
XCORE VIN VSS VOUT VFB VREF EN DISCH GATE VC VC flareg_core
XPASS VIN GATE VOUT flareg_pass
XDIV VOUT VFB VSS VIN EN TRIM0 TRIM1 TRIM2 TRIM3 flareg_divider

* ESTIMATED WIRE LOADS
* GATE runs from the core across the pass array, VOUT along it
CWG GATE VSS 200f
CWO VOUT VSS 500f
CWF VFB VSS 30f
.ends flareg
