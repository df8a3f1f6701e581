block_begin flareg_bias
set x0 $devices_x0
set y 1.6

set y [resistor_row bias_r [expr {$x0 + 1.0}] $y {
    {XR1 res_high_po_0p69 2.92 RES_TOP RES1}
    {XR2 res_high_po_0p69 2.92 RES2 RES1}
    {XR3 res_high_po_0p69 2.92 RES2 RES3}
    {XR4 res_high_po_0p69 2.92 VSS RES3}
}]

# NMOS
# The four MN2 units sit either side of the MN1 diode.
set y [row bias_n n VSS $x0 $y {
    {XMI2 nfet_01v8 1 0.15 1 ENB EN VSS}
    {XMD1 nfet_01v8 1 0.15 1 VBN ENB VSS}
    {XMS5 nfet_01v8 1 0.15 1 TAIL EN VSS}
    {XMS3 nfet_01v8 1 1 1 KICK VBN VSS}
    {XMS4 nfet_01v8 0.42 8 1 VBP KICK TAIL}
    {XMN2A nfet_01v8 4 1 1 VBP VBN RES_TOP}
    {XMN2B nfet_01v8 4 1 1 VBP VBN RES_TOP}
    {XMN1 nfet_01v8 4 1 1 VBN VBN VSS}
    {XMN2C nfet_01v8 4 1 1 VBP VBN RES_TOP}
    {XMN2D nfet_01v8 4 1 1 VBP VBN RES_TOP}
}]

# PMOS
set y [row bias_p p VIN $x0 [expr {$y + 1.0}] {
    {XMI1 pfet_01v8 2 0.15 1 ENB EN VIN}
    {XMD2 pfet_01v8 1 0.15 1 VBP EN VIN}
    {XMP1 pfet_01v8_lvt 8 1 1 VBP VBP VIN}
    {XMP2 pfet_01v8_lvt 7.7 1 1 VBN VBP VIN}
    {XMS2 pfet_01v8 0.42 20 1 STACK VBN VIN}
    {XMS1 pfet_01v8 0.42 20 1 KICK VBN STACK}
}]

# GUARD RING
guard_ring [expr {$x0 - 1.6}] 0.7 [expr {$block_right + 1.0}] $y
block_end {VIN VSS EN ENB VBN VBP} 0 [expr {$y + 1.0}]
