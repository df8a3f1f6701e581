block_begin flareg_amp
set x0 $devices_x0
# The first row's tracks start at the block's edge, 1.3 um above the fvf block's top tracks.
set y 0.0

# The row proc ties a well to its body net's port column. A well on an inner net borrows
# a link of the block's own as its column for that one row.
proc inner_well_row {net name args} {
    global columns links riser_ends link_next tracks
    set x $link_next
    set link_next [expr {$link_next + 1.0}]
    set columns($net) $x
    set top [row $name p $net {*}$args]
    unset columns($net)
    lappend links($net) $x
    set gates {}
    foreach key [array names tracks ${name}_n,*] {lappend gates $tracks($key)}
    set riser_ends($net,$x) [expr {[tcl::mathfunc::min {*}$gates] - 1.2}]
    return $top
}

# A one-unit MIM is generated without the stubs that mim_columns joins to, so they are
# painted here: the top plate up to the column's connector and the bottom plate bar down
# to its strap.
proc single_unit_stubs {x y} {
    global mim_pitch_y
    set half [expr {$mim_pitch_y / 2.0}]
    rect m4 [expr {$x - 0.99}] [expr {$y + 14.805}] [expr {$x - 0.47}] [expr {$y + $half}]
    rect m4 [expr {$x + 15.41}] [expr {$y - $half}] [expr {$x + 15.93}] [expr {$y + 15.14}]
}

# Moves a MIM group's top strap off its riser, which would cross the group's bottom strap
# when the net has tracks below the group, onto a track of its own at y that ends on the
# net's port column.
proc top_strap_over {net x ytop y} {
    global links columns
    set riser [expr {$x - 15.93 - 1.5}]
    set links($net) [lsearch -all -inline -exact -not $links($net) $riser]
    rect m4 [expr {$riser - 0.2}] [expr {$ytop + 1.6}] [expr {$riser + 0.2}] [expr {$y + 0.2}]
    via via3 $riser $y
    via via3 $columns($net) $y
    rect m3 [expr {$columns($net) - 0.3}] [expr {$y - 0.2}] [expr {$riser + 0.3}] [expr {$y + 0.2}]
}

# M1 REPLICA AND VOUT MIRROR
# XMR follows its hold switch at the start of the bottom row, so it lies above M1 in the
# FVF stage and in the same orientation, and RSRC joins the two without a track. XMPD and
# XMPO in four units each, ABBA twice, then the mirror's pull-up and its source switch.
set mirror {{XMRS pfet_01v8_lvt 4 0.35 1 RSRC HOLD VOUT} {XMR pfet_01v8_lvt 1 1.5 1 VC_AMP VC_AMP RSRC}}
foreach {name index} {XMPD 1 XMPO 1 XMPO 2 XMPD 2 XMPD 3 XMPO 3 XMPO 4 XMPD 4} {
    set drain [expr {$name eq "XMPD" ? "PD" : "VC_AMP"}]
    lappend mirror [list ${name}_$index pfet_01v8_lvt 8 1 1 $drain PD PS]
}
lappend mirror {XPU pfet_01v8_lvt 1 0.35 1 PD EN PS}
set y [row amp_out p VOUT $x0 $y [concat $mirror [units XSPS 5 pfet_01v8 8 0.15 PS HOLD VOUT]] {} {RSRC}]

# NMOS
# Diodes and their copies in two units each, every pair centred on the middle of the group.
set loads {}
foreach {name index} {XMLL 1 XMNO 1 XMLR 1 XMNF 1 XMNF 2 XMLR 2 XMNO 2 XMLL 2} {
    switch $name {
        XMLL {set drain DL; set gate DL}
        XMNO {set drain VC_AMP; set gate DL}
        XMLR {set drain DR; set gate DR}
        XMNF {set drain PD; set gate DR}
    }
    lappend loads [list ${name}_$index nfet_01v8_lvt 8 2 1 $drain $gate VSS]
}
set y [row amp_n n VSS $x0 [expr {$y + 0.6}] [concat \
    {{XSL nfet_01v8 1 0.15 1 DL ENB VSS}} \
    $loads \
    {{XSR nfet_01v8 1 0.15 1 DR ENB VSS}
     {XSB nfet_01v8 2 0.15 1 KS TRACK DR}
     {XMX nfet_01v8 3 8 1 VC_AMP VBN VSS}
     {XSV nfet_01v8 1 0.15 1 VREF EN RS0}
     {XSS nfet_01v8 1 0.15 1 VREFI TRACK VFB}}]]

# INPUT PAIR
# Six units each, ABBA three times, with a dummy at each end. The well is on TAIL.
set pair {{XDA_1 pfet_01v8_lvt 10 1 1 TAIL TAIL TAIL}}
foreach {name index} {XMA1 1 XMA2 1 XMA2 2 XMA1 2 XMA1 3 XMA2 3
                      XMA2 4 XMA1 4 XMA1 5 XMA2 5 XMA2 6 XMA1 6} {
    if {$name eq "XMA1"} {
        lappend pair [list ${name}_$index pfet_01v8_lvt 10 1 1 DL VREFI TAIL]
    } else {
        lappend pair [list ${name}_$index pfet_01v8_lvt 10 1 1 DR VFB TAIL]
    }
}
lappend pair {XDA_2 pfet_01v8_lvt 10 1 1 TAIL TAIL TAIL}
set y [inner_well_row TAIL amp_pair $x0 [expr {$y + 0.6}] $pair]

# SOFT START AND DAMPING STRINGS
# Ten soft start segments, then the three of the damping resistor, folded so that RS0,
# VREFI and RV3 land on the lower channel. The head vias fall half a grid step off, so the
# row is raised by 1 nm to round both edges of each via the same way. An edge that rounds
# inwards leaves a via too small for its cut.
set y [resistor_row amp_r [expr {$x0 + 1.0}] [expr {$y + 0.601}] {
    {XRS1 res_high_po_0p35 16 RS1 RS0}
    {XRS2 res_high_po_0p35 16 RS1 RS2}
    {XRS3 res_high_po_0p35 16 RS3 RS2}
    {XRS4 res_high_po_0p35 16 RS3 RS4}
    {XRS5 res_high_po_0p35 16 RS5 RS4}
    {XRS6 res_high_po_0p35 16 RS5 RS6}
    {XRS7 res_high_po_0p35 16 RS7 RS6}
    {XRS8 res_high_po_0p35 16 RS7 RS8}
    {XRS9 res_high_po_0p35 16 RS9 RS8}
    {XRS10 res_high_po_0p35 16 RS9 VREFI}
    {XRV1 res_high_po_0p35 16 VC_AMP RV1}
    {XRV2 res_high_po_0p35 16 RV2 RV1}
    {XRV3 res_high_po_0p35 16 RV2 RV3}
}]

# TAIL
set y [row amp_tail p VIN $x0 [snapped [expr {$y + 0.6}]] {
    {XMT1 pfet_01v8_lvt 8 1 1 TAIL VBP VIN}
    {XMT2 pfet_01v8_lvt 8 1 1 TAIL VBP VIN}
}]

# GUARD RING
guard_ring [expr {$x0 - 1.6}] 0.7 [expr {$block_right + 1.0}] $y

# CAPACITORS
# The soft start units take the second and third columns of the grid, and the kick units
# the first and second columns above them. The soft start risers cross the first column
# below the kick units, so every VREFI and VSS track must stay below the soft start units.
# The soft start units stand 1.4 um right of the grid, which leaves room in the first column
# for the start balance unit with capm.11's spacing to the DL tracks.
set soft_x [expr {$mim_x0 + $mim_pitch_x + 1.4}]
set soft [mim_columns amp_cs $soft_x [expr {7.0 + $mim_pitch_y}] VREFI {
    {VSS 2} {VSS 1}
}]
foreach net {VREFI VSS} {
    foreach key [array names tracks *,$net] {
        if {$tracks($key) > [lindex $soft 1]} {
            puts "amp.tcl: $net track $key runs above the soft start units"
            flush stdout
            exit 1
        }
    }
}
set kick_y [expr {[lindex $soft 1] + 5.0 + $mim_pitch_y / 2.0}]
set kick [mim_columns amp_ck $mim_x0 $kick_y VOUT {
    {DL 1} {DL 1}
}]
single_unit_stubs [expr {$soft_x + $mim_pitch_x}] [expr {[lindex $soft 0] + $mim_pitch_y / 2.0}]
single_unit_stubs $mim_x0 $kick_y
single_unit_stubs [expr {$mim_x0 + $mim_pitch_x}] $kick_y
set y [expr {max($y, [lindex $kick 1] + 2.1) + 0.6}]
top_strap_over VOUT $mim_x0 [lindex $kick 1] $y

# The damping capacitor stands right of the guard ring, level with the resistor bodies,
# and links down to its tracks: the top plate to RV3 and the bottom plate bar to VSS.
set damping_x [snapped [expr {$block_right + 9.0}]]
set lower [lmap key [array names tracks amp_r_s,*] {set tracks($key)}]
set upper [lmap key [array names tracks amp_r_n,*] {set tracks($key)}]
set damping_y [snapped [expr {([tcl::mathfunc::max {*}$lower] + [tcl::mathfunc::min {*}$upper]) / 2.0}]]
set damping_side 22
place sky130_fd_pr__cap_mim_m3_1 XCV $damping_x $damping_y w $damping_side l $damping_side
set bar_x [expr {$damping_x + $damping_side / 2.0 + 0.67}]
lappend links(RV3) [expr {$damping_x - 1.0}]
set riser_ends(RV3,[expr {$damping_x - 1.0}]) $damping_y
lappend links(VSS) $bar_x
set riser_ends(VSS,$bar_x) $damping_y

# START BALANCE CAPACITOR
# One unit in the first column, below the kick units, between the kick's DL riser on its left
# and the soft start's VSS riser on its right, and between the VSS track below it and the
# pair's VREFI track above it, which both cross the column on m3. Its left edge keeps 1.34 um
# from the ends of the DL tracks. Its bottom plate, KS, drops on its bar to the KS track, and
# its top plate runs over to the VSS riser.
set vss_below $tracks(amp_n_s,VSS)
set vrefi_above $tracks(amp_pair_n,VREFI)
set dl_riser [expr {$mim_x0 - 15.93 - 2.7}]
set vss_riser [expr {$soft_x - 15.93 - 2.7}]
set balance_x [snapped [expr {$dl_riser + 0.5 + 1.34 + 15.93}]]
if {$balance_x + 15.93 > $vss_riser - 0.5} {
    fail "the balance capacitor does not fit between the DL and VSS risers"
}
set balance_y [snapped [expr {($vss_below + $vrefi_above) / 2.0}]]
set balance_half 15.2   ;# the generated unit's half height
if {$balance_y - $balance_half < $vss_below + 0.5 || $balance_y + $balance_half > $vrefi_above - 0.5} {
    fail "the balance capacitor does not fit between the VSS and VREFI tracks"
}
place sky130_fd_pr__cap_mim_m3_1 XCB $balance_x $balance_y w 30 l 30
single_unit_stubs $balance_x $balance_y
set balance_bar [expr {$balance_x + 15.67}]
lappend links(KS) $balance_bar
set riser_ends(KS,$balance_bar) [expr {$balance_y - $mim_pitch_y / 2.0}]
set strap_y [expr {$balance_y + $mim_pitch_y / 2.0 + 0.1}]
rect m4 [expr {$balance_x - 0.99}] [expr {$strap_y - 0.4}] [expr {$vss_riser + 0.2}] [expr {$strap_y + 0.4}]
rect m4 [expr {$vss_riser - 0.2}] $vss_below [expr {$vss_riser + 0.2}] [expr {$strap_y + 0.4}]

block_end {VIN VSS VOUT VBN VBP EN ENB VREF VFB VC_AMP TRACK HOLD} 0 [expr {$y + 0.6}]
