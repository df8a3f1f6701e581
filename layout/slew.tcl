block_begin flareg_slew
set x0 $devices_x0
set y 1.0

# FILTER AND GATE LIFT RESISTORS
# XRF is drawn as five 20 um segments in series.
set y [resistor_row slew_r [expr {$x0 + 1.0}] $y {
    {XRF_1 res_high_po_0p35 20 NX RF1}
    {XRF_2 res_high_po_0p35 20 RF2 RF1}
    {XRF_3 res_high_po_0p35 20 RF2 RF3}
    {XRF_4 res_high_po_0p35 20 RF4 RF3}
    {XRF_5 res_high_po_0p35 20 RF4 NG}
    {XRG res_high_po_0p35 14 G1 D4}
}]

# REPLICA SINKS
# XMD, XMB4A and XMB4B in four units each, interleaved about the centre, with XMS outside.
set sinks {}
foreach {name index} {XMS 1 XMS 2 XMB4A 1 XMB4B 1 XMD 1 XMB4A 2 XMB4B 2 XMD 2
                      XMD 3 XMB4B 3 XMB4A 3 XMD 4 XMB4B 4 XMB4A 4 XMS 3 XMS 4} {
    switch $name {
        XMS {lappend sinks [list ${name}_$index nfet_01v8 11 1 1 S NG VSS]}
        XMD {lappend sinks [list ${name}_$index nfet_01v8 10 1 1 NX NX VSS]}
        default {lappend sinks [list ${name}_$index nfet_01v8 10 1 1 G1 NG VSS]}
    }
}
set y [row slew_sinks n VSS $x0 $y $sinks]

# COMMON-GATE SINK AND GATE LIFT
set y [row slew_cg n VSS $x0 [expr {$y + 0.6}] [concat \
    [units XMT1 8 nfet_01v8 10 0.15 GATE G1 S] \
    [units XMT4 8 nfet_01v8 10 0.15 D4 D4 VSS] \
    [list {XMB2 nfet_01v8 4 1 1 P VBN VSS} \
          {XMCG nfet_01v8 1 0.15 1 G1 ENB VSS} \
          {XMCS nfet_01v8 2 0.15 1 S ENB VSS}]]]

# PMOS MIRROR
# Five devices in two units each, common centroid about XMT2.
set mirror {}
foreach {name index} {XMT3A 1 XMT3B 1 XMT3C 1 XMX 1 XMT2 1 XMT2 2 XMX 2 XMT3C 2 XMT3B 2 XMT3A 2} {
    switch $name {
        XMT2 {set drain P}
        XMX {set drain NX}
        default {set drain G1}
    }
    lappend mirror [list ${name}_$index pfet_01v8 15 0.5 1 $drain P VIN]
}
lappend mirror {XMCP pfet_01v8 1 0.15 1 P EN VIN}
set y [row slew_p p VIN $x0 [expr {$y + 0.6}] $mirror]

# COUPLING CAPACITORS
# Ct1 fills four columns (eleven units) and Ct2 the fifth. No device of the block is on
# VOUT, so a track of its own joins the top plates to the port column.
set y [expr {$y + 0.8}]
set tracks(slew_spare,VOUT) $y
set y [expr {$y + 0.8}]
set mim [mim_columns slew_c $mim_x0 [expr {6.0 + 1.5 * $mim_pitch_y}] VOUT {
    {S 3} {S 3} {S 3} {S 2} {P 3}
}]

block_end {VIN VSS VOUT GATE VBN VBP EN ENB} 0 [expr {max($y, [lindex $mim 1] + 2.5)}]
