* BENCH SUPPLY AND REFERENCE
* VIN from {vdd} through 1 ohm and 1 nH, VREF from vref (0.6 V) through 10 kohm
.param vref=0.6
VSUP SUP 0 {vdd}
RSUP SUP SUPL 1
LSUP SUPL VIN 1n
VREFS REFS 0 {vref}
RREF REFS VREF 10k
