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
# The four MN2 units sit either side of the MN1 diode. The off-state logic follows.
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
    {XMJ2 nfet_01v8 0.5 0.15 1 DISCHB DISCH VSS}
    {XMH3 nfet_01v8 0.5 0.15 1 HOLD EN VSS}
    {XMH4 nfet_01v8 0.5 0.15 1 HOLD DISCH VSS}
    {XMK2 nfet_01v8 1 0.15 1 HOLDB HOLD VSS}
    {XMD8 nfet_01v8 0.5 0.15 1 DS2 TRACKB VSS}
    {XMD5 nfet_01v8 0.5 0.15 1 DOFF EN DS2}
    {XMD6 nfet_01v8 0.5 0.15 1 DOFF DISCHB VSS}
    {XMT2 nfet_01v8 1 0.15 1 DLR EN VSS}
    {XMT4 nfet_01v8 1 1 1 TRACKB DLY VSS}
    {XMT6 nfet_01v8 1 0.15 1 TRACK TRACKB VSS}
} {} {DS2}]

# PMOS
# HS1 and STACK join their strips at the row and take no track, which leaves the channel
# room for DS1 below the fvf rows.
set y [row bias_p p VIN $x0 [expr {$y + 1.0}] {
    {XMI1 pfet_01v8 2 0.15 1 ENB EN VIN}
    {XMD2 pfet_01v8 1 0.15 1 VBP EN VIN}
    {XMP1 pfet_01v8_lvt 8 1 1 VBP VBP VIN}
    {XMP2 pfet_01v8_lvt 7.7 1 1 VBN VBP VIN}
    {XMS2 pfet_01v8 0.42 20 1 STACK VBN VIN}
    {XMS1 pfet_01v8 0.42 20 1 KICK VBN STACK}
    {XMJ1 pfet_01v8 1 0.15 1 DISCHB DISCH VIN}
    {XMH1 pfet_01v8 2 0.15 1 HS1 EN VIN}
    {XMH2 pfet_01v8 2 0.15 1 HOLD DISCH HS1}
    {XMK1 pfet_01v8 2 0.15 1 HOLDB HOLD VIN}
    {XMD3 pfet_01v8 2 0.15 1 DS1 EN VIN}
    {XMD7 pfet_01v8 2 0.15 1 DS1 TRACKB VIN}
    {XMD4 pfet_01v8 2 0.15 1 DOFF DISCHB DS1}
    {XMT1 pfet_01v8 1 0.15 1 DLY EN VIN}
    {XMT3 pfet_01v8 1 1 1 TRACKB DLY VIN}
    {XMT5 pfet_01v8 2 0.15 1 TRACK TRACKB VIN}
} {} {HS1 STACK}]

# GUARD RING
guard_ring [expr {$x0 - 1.6}] 0.7 [expr {$block_right + 1.0}] $y
set rows_top [expr {$y + 1.0}]
if {$rows_top + $band_offset > $fvf_rows_y0} {
    puts stderr "bias.tcl: the rows end at [expr {$rows_top + $band_offset}], above the fvf rows at $fvf_rows_y0"
    exit 1
}

# DELAY STRING
# Eight 40 um segments stand right of the fvf rows, level with their upper half. DLY and
# DLR reach the logic on links of their own just left of the Miller capacitor's risers.
# The row is raised by 1 nm for the same reason as the amplifier's resistor row: its head
# vias fall half a grid step off and would otherwise round too small for their cuts.
set string_x0 [expr {$mim_x0 - 15.93 - 1.5 - 23.0}]
set string_y0 [expr {$fvf_rows_y0 - $band_offset + 14.001}]
set links(DLY) [list [expr {$mim_x0 - 15.93 - 4.0}]]
set links(DLR) [list [expr {$mim_x0 - 15.93 - 5.0}]]
set string_top [resistor_row bias_t $string_x0 $string_y0 {
    {XRT1 res_high_po_0p35 40 DLY DLR1}
    {XRT2 res_high_po_0p35 40 DLR2 DLR1}
    {XRT3 res_high_po_0p35 40 DLR2 DLR3}
    {XRT4 res_high_po_0p35 40 DLR4 DLR3}
    {XRT5 res_high_po_0p35 40 DLR4 DLR5}
    {XRT6 res_high_po_0p35 40 DLR6 DLR5}
    {XRT7 res_high_po_0p35 40 DLR6 DLR7}
    {XRT8 res_high_po_0p35 40 DLR DLR7}
}]

# DELAY CAPACITOR
# One unit in the grid's fifth column, level with the Miller capacitor's lowest row. Both
# plates reach the device band on m3 tracks below the Miller capacitor, drawn here because
# no other track of their nets may run that far right: the top plate to DLY's link and the
# bottom plate bar to the VSS column.
proc far_track {net x1 x2 y} {
    via via3 $x1 $y
    via via3 $x2 $y
    drawn m3 $net [expr {min($x1, $x2) - 0.22}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.22}] [expr {$y + 0.2}]
}

set cap_x [expr {$mim_x0 + 4 * $mim_pitch_x}]
set cap_y [expr {6.0 - $band_offset + $mim_pitch_y / 2.0}]
place sky130_fd_pr__cap_mim_m3_1 XCT1 $cap_x $cap_y w 30 l 30
set plate_x [expr {$cap_x - 1.0}]
set bar_x [expr {$cap_x + 15.67}]
set dly_y 0.7
set vss_y -0.3
set riser_ends(DLY,[lindex $links(DLY) 0]) $dly_y
far_track DLY [lindex $links(DLY) 0] $plate_x $dly_y
rect m4 [expr {$plate_x - 0.2}] [expr {$dly_y - 0.2}] [expr {$plate_x + 0.2}] $cap_y
far_track VSS $columns(VSS) $bar_x $vss_y
rect m4 [expr {$bar_x - 0.26}] [expr {$vss_y - 0.2}] [expr {$bar_x + 0.26}] $cap_y

block_end {VIN VSS EN ENB VBN VBP DISCH TRACK HOLD HOLDB DOFF} $bias_port_floor $rows_top
