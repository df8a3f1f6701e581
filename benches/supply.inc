* BENCH SUPPLY AND REFERENCE
* VIN from {vdd} through 1 ohm and 1 nH, VREF from vref (0.6 V) through 10 kohm
.param vref=0.6
VSUP SUP 0 {vdd}
RSUP SUP SUPL 1
LSUP SUPL VIN 1n
VREFS REFS 0 {vref}
RREF REFS VREF 10k

* OUTPUT TRIM
* TRIM3..TRIM0 carry the code trim, each high at {vdd}; alterparam trim=N with reset moves it.
.param trim=8
VTRIM0 TRIM0 0 {vdd * (trim - 2 * floor(trim / 2))}
VTRIM1 TRIM1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
VTRIM2 TRIM2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
VTRIM3 TRIM3 0 {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}

* OFF STATE
* DISCH at its reset value 1, the output discharged while disabled; disch=0 holds it.
.param disch=1
VDISCH DISCH 0 {vdd * disch}
