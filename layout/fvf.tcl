block_begin flareg_fvf
set x0 $devices_x0
set y $fvf_rows_y0

# NMOS
# The 2:1 mirror in 5 um units, XMN2 between pairs of XMN1, then its 0.3 copy, the sinks,
# the Miller switch's NMOS and the boost gate's pass device. The output discharge switch
# ends the row in six units. It sinks about 6 mA for a few ns at a disable and from the pass
# array through the tracking window after an enable, so VOUT and VSS run on straps here.
set mirror {}
foreach {name index} {XMN1 1 XMN2 1 XMN1 2 XMN1 3 XMN2 2 XMN1 4} {
    set drain [expr {$name eq "XMN1" ? "D2" : "D3"}]
    lappend mirror [list ${name}_$index nfet_01v8_lvt 5 0.35 1 $drain D2 VSS]
}
set y [row fvf_n n VSS $x0 $y [concat $mirror {
    {XMN3 nfet_01v8_lvt 6 0.35 1 Y D2 VSS}
    {XMYD nfet_01v8 1 0.5 1 Y Y VSS}
    {XMSB nfet_01v8 5 0.5 1 GATE Y VSS}
    {XMB nfet_01v8 8 1.75 1 GATE VBN VSS}
    {XSY nfet_01v8 1 0.15 1 Y ENB VSS}
    {XSN nfet_01v8 2 0.15 1 D2 ENB VSS}
} [units XMWN 4 nfet_01v8_lvt 5 0.15 CMP HOLDB GATE] {
    {XMGN nfet_01v8_lvt 2 0.15 1 VC_M1 EN VCB}
    {XSC nfet_01v8 1 0.15 1 VC_M1 DOFF VSS}
} [units XDIS 6 nfet_01v8 2 0.15 VOUT DOFF VSS]] {VSS VOUT}]

# PMOS ON VIN
set y [row fvf_p p VIN $x0 [expr {$y + 0.6}] {
    {XMC pfet_01v8_lvt 10 0.5 4 D2 HOLD D1}
    {XMP1_1 pfet_01v8_lvt 5 0.5 1 D3 D3 VIN}
    {XMP2_1 pfet_01v8_lvt 5 0.5 1 GATE D3 VIN}
    {XMP1_2 pfet_01v8_lvt 5 0.5 1 D3 D3 VIN}
    {XMP2_2 pfet_01v8_lvt 5 0.5 1 GATE D3 VIN}
    {XMP2_3 pfet_01v8_lvt 5 0.5 1 GATE D3 VIN}
    {XMP1_3 pfet_01v8_lvt 5 0.5 1 D3 D3 VIN}
    {XMP2_4 pfet_01v8_lvt 5 0.5 1 GATE D3 VIN}
    {XMP1_4 pfet_01v8_lvt 5 0.5 1 D3 D3 VIN}
    {XMTH pfet_01v8_lvt 7 1 1 Y VBP VIN}
    {XSG pfet_01v8 2 0.15 1 GATE EN VIN}
    {XSD pfet_01v8 1 0.15 1 D3 EN VIN}
    {XMWP pfet_01v8 10 0.35 16 CMP HOLD GATE}
}]

# CONTROL TRANSISTOR
# M1, the release boost and the boost gate's PMOS and pull-up share a well on VOUT. This
# row is the top edge of the block, so M1 lies closest to the amplifier and its replica,
# with the same orientation.
set y [row fvf_m1 p VOUT $x0 [expr {$y + 1.2}] [concat \
    {{XM1 pfet_01v8_lvt 6 0.5 2 D1 VC_M1 VOUT}} \
    [units XM1B 16 pfet_01v8 5 0.2 D2 VCB VOUT] \
    {{XMGP pfet_01v8_lvt 2 0.35 1 VC_M1 ENB VCB}
     {XMGU pfet_01v8_lvt 1 0.35 1 VCB EN VOUT}}]]

# MILLER CAPACITOR
# As many units as the schematic holds, in four columns filled from the left. The grid's
# fifth column holds the bias block's delay capacitor.
set file [open [file join $root cells flareg_fvf.spice]]
set units [regexp -all -line {^XCM\d+ VOUT CMP } [read $file]]
close $file
set rows [expr {($units + 3) / 4}]
set miller {}
while {$units > 0} {
    lappend miller [list CMP [expr {min($rows, $units)}]]
    set units [expr {$units - $rows}]
}
set mim [mim_columns fvf_c $mim_x0 [expr {6.0 + $rows * $mim_pitch_y / 2.0}] VOUT $miller]

block_end {VIN VSS VOUT GATE VBN VBP EN ENB VC_M1 HOLD HOLDB DOFF} 0 [expr {max($y, [lindex $mim 1] + 2.5)}]
