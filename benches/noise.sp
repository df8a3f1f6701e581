* flareg output noise at 20 mA, an estimate from .noise
.include ../cells/flareg.spice

* SUPPLY, REFERENCE AND ENABLE
.include supply.inc
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
CLOAD VOUT 0 200p
ILOAD VOUT 0 20m

* KLU gives wrong .noise results, so this deck uses the sparse solver.
.options sparse

.control
alter vrefs acmag=1
noise v(vout) vrefs dec 20 10 10meg
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
