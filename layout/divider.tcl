set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
# Magic exits with status 0 after a Tcl error, so the old GDS goes first and a failed run
# leaves none behind.
file delete [file join $out flareg_divider.gds]
drc off
units internal
snap internal

source [file join $root layout draw.tcl]
source [file join $root layout inbuf.tcl]

load flareg_divider

# WIRES
# Every wire and via pad drawn here is kept with its net, and the clash check at the end
# stops the script where two nets come closer than their layer's spacing.

array set spacing {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
set wires {}

proc wire {layer net x1 y1 x2 y2} {
    global wires
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    rect $layer {*}$box
    lappend wires [list $layer $net {*}$box]
}

# Horizontal and vertical wires of a given width along a centre line.
proc hwire {layer net x1 x2 y width} {
    set half [expr {$width / 2.0}]
    wire $layer $net [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer net x y1 y2 width} {
    set half [expr {$width / 2.0}]
    wire $layer $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Only the pads of a cut are kept; the cut itself lies inside them.
proc cut {kind net x y {axis y}} {
    global wires
    via $kind $x $y $axis
    switch $kind {
        mcon {set pads {m1 0.23 0.29}}
        via1 {set pads {m1 0.26 0.36 m2 0.26 0.36}}
        via2 {set pads {m2 0.28 0.38 m3 0.38 0.33}}
        via3 {set pads {m3 0.42 0.32 m4 0.33 0.33}}
    }
    foreach {layer width height} $pads {
        if {$kind in {mcon via1} && $axis eq "x"} {lassign [list $height $width] width height}
        lappend wires [list $layer $net [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
    }
}

proc climb {net from to x y} {
    set order {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    for {set level [lsearch $order $from]} {$level < [lsearch $order $to]} {incr level} {
        cut [lindex $cuts $level] $net $x $y
    }
    if {[lsearch $order $from] < 3 && [lsearch $order $to] > 3} {
        wire m3 $net [expr {$x - 0.36}] [expr {$y - 0.17}] [expr {$x + 0.36}] [expr {$y + 0.17}]
    }
}

# Keeps a piece of a generated cell's own metal for the clash check.
proc owned {layer net x1 y1 x2 y2} {
    global wires
    lappend wires [list $layer $net $x1 $y1 $x2 $y2]
}

proc clash_check {} {
    global wires spacing
    set count [llength $wires]
    set found 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] layer net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other_layer other_net u1 v1 u2 v2
            if {$layer ne $other_layer || $net eq $other_net} continue
            set gap $spacing($layer)
            if {$x1 < $u2 + $gap - 0.001 && $u1 < $x2 + $gap - 0.001 &&
                $y1 < $v2 + $gap - 0.001 && $v1 < $y2 + $gap - 0.001} {
                puts stderr "divider.tcl: $layer $net at $x1 $y1 $x2 $y2 meets $other_net at $u1 $v1 $u2 $v2"
                incr found
            }
        }
    }
    if {$found} {exit 1}
}

# TAPS
# A strip of substrate or well taps on local interconnect, kind p or n.
proc tap_strip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set implant psd
        set contact psc
    } else {
        set implant nsd
        set contact nsc
    }
    if {$x2 - $x1 > $y2 - $y1} {
        rect $implant [expr {$x1 - 0.12}] [expr {$y1 - 0.08}] [expr {$x2 + 0.12}] [expr {$y2 + 0.08}]
    } else {
        rect $implant [expr {$x1 - 0.08}] [expr {$y1 - 0.12}] [expr {$x2 + 0.08}] [expr {$y2 + 0.12}]
    }
    rect $contact $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    } else {
        rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    }
}

proc hstrip {kind x1 x2 y} {
    tap_strip $kind $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Ties a tap strip's local interconnect to its net on m1 at (x, y).
proc tie_up {net x y {to m1}} {
    cut mcon $net $x $y x
    if {$to ne "m1"} {climb $net m1 $to $x $y}
}

# DEVICES
# Single-finger MOS units take one gate contact, on the side named (top or bottom). The
# generator centres such a device on its bounding box, so the cell is shifted off the
# channel by half the contact's reach: 0.155 um for the NMOS and 0.18 um for the PMOS.

proc fet {name model w l x y side} {
    if {[string match *pfet* $model]} {set shift 0.18} else {set shift 0.155}
    if {$side eq "top"} {
        set cy [expr {$y + $shift}]
        set flags {topc 1 botc 0}
    } else {
        set cy [expr {$y - $shift}]
        set flags {topc 0 botc 1}
    }
    place sky130_fd_pr__$model $name $x $cy w $w l $l nf 1 guard 0 {*}$flags
}

# Gate pad centre of a unit device, from its channel centre.
proc pad_y {model y side} {
    if {[string match *pfet* $model]} {set reach 0.82} else {set reach 0.775}
    if {$side eq "top"} {return [expr {$y + $reach}]}
    return [expr {$y - $reach}]
}

# A strip of a unit device, joined to m2 at the channel's height.
proc strip {net x y} {
    owned m1 $net [expr {$x - 0.115}] [expr {$y - 0.5}] [expr {$x + 0.115}] [expr {$y + 0.5}]
    cut via1 $net $x $y
}

# A strip of a wide device, half as tall as given, joined to m2 at its middle.
proc strip_wide {net x y half} {
    owned m1 $net [expr {$x - 0.115}] [expr {$y - $half}] [expr {$x + 0.115}] [expr {$y + $half}]
    cut via1 $net $x $y
}

# RESISTORS
# The strings lie along x, turned a quarter from the generator's upright resistor.

proc place_turned {device name x y args} {
    box values 0 0 0 0
    set cell [generate $device $name {*}$args]
    select cell $name
    delete
    getcell $cell 90 child 0 0 parent [snapped $x]um [snapped $y]um
    identify $name
    select clear
    return $cell
}

# STRINGS
# Fourteen rows of 1.41 um segments: the top string (A) and the bottom string (B) in
# the order A B B A A B B A A B B A between a dummy at each end, so both centroids lie at
# the middle row. Series joins alternate between the west and east heads. A join of
# neighbouring rows is a bar across the two heads; a longer one runs on an m1 track just
# outside the heads, where no other join passes.

set string_l 39.93
set string_pitch 1.89
set string_x0 0.85
set string_xc [expr {$string_x0 + 22.045}]
set string_x1 [expr {$string_xc + 22.045}]
set row_y0 2.0
set head_x(west) [expr {$string_xc - 20.9625}]
set head_x(east) [expr {$string_xc + 20.9625}]
set track_x(west) [expr {$string_x0 - 0.4}]
set track_x(east) [expr {$string_x1 + 0.4}]

proc row_y {row} {
    global row_y0 string_pitch
    return [expr {$row_y0 + ($row - 1) * $string_pitch}]
}

# {row name west east}
set segments {
    {1 XDM1 VSS VSS}
    {2 XRT1 T1 TOP}
    {3 XRB1 B1 B0}
    {4 XRB2 B1 B2}
    {5 XRT2 T1 T2}
    {6 XRT3 T3 T2}
    {7 XRB3 B3 B2}
    {8 XRB4 B3 B4}
    {9 XRT4 T3 T4}
    {10 XRT5 T5 T4}
    {11 XRB5 B5 B4}
    {12 XRB6 B5 BOT}
    {13 XRT6 T5 P0}
    {14 XDM2 VSS VSS}
}

foreach segment $segments {
    lassign $segment row name west east
    set y [row_y $row]
    place_turned sky130_fd_pr__res_high_po_1p41 $name $string_xc $y l $string_l guard 0
    foreach side {west east} net [list $west $east] {
        set x $head_x($side)
        owned m1 $net [expr {$x - 1.0525}] [expr {$y - 0.655}] [expr {$x + 1.0525}] [expr {$y + 0.655}]
        lappend heads($net) [list $side $row]
    }
}

proc string_join {net} {
    global heads head_x track_x
    set ends $heads($net)
    lassign [lindex $ends 0] side first
    lassign [lindex $ends 1] - second
    set y1 [row_y $first]
    set y2 [row_y $second]
    if {abs($second - $first) == 1} {
        vwire m1 $net $head_x($side) $y1 $y2 0.8
        return
    }
    set x $track_x($side)
    hwire m1 $net $x $head_x($side) $y1 0.3
    hwire m1 $net $x $head_x($side) $y2 0.3
    vwire m1 $net $x $y1 $y2 0.3
}

foreach net {T1 T2 T3 T4 T5 B1 B2 B3 B4 B5} {
    string_join $net
}

# Labels keep the joins' schematic names in the extracted netlist.
foreach net {T1 T2 T3 T4 T5 B1 B2 B3 B4 B5} {
    lassign [lindex $heads($net) 0] side row
    box values [snapped $head_x($side)]um [snapped [row_y $row]]um [snapped $head_x($side)]um [snapped [row_y $row]]um
    label $net c m1
}

# GUARD RING
# Substrate taps around the strings, tied to VSS at every dummy head.
set ring_x1 [expr {$string_x0 - 0.685}]
set ring_x2 [expr {$string_x1 + 0.685}]
set ring_y1 [expr {[row_y 1] - 1.39}]
set ring_y2 [expr {[row_y 14] + 1.39}]
hstrip p $ring_x1 $ring_x2 $ring_y1
hstrip p $ring_x1 $ring_x2 $ring_y2
foreach x [list $ring_x1 $ring_x2] {
    tap_strip p [expr {$x - 0.085}] [expr {$ring_y1 - 0.085}] [expr {$x + 0.085}] [expr {$ring_y2 + 0.085}]
}
foreach row {1 14} ring_y [list $ring_y1 $ring_y2] {
    foreach side {west east} {
        vwire m1 VSS $head_x($side) [row_y $row] $ring_y 0.4
        tie_up VSS $head_x($side) $ring_y
    }
}

# TAP CHAIN
# Sixteen 230 ohm units stand upright in two rows of eight, XRP01 to XRP08 left to right
# along the top edge and XRP09 to XRP16 right to left along the bottom edge, joined head
# to head by bridges across the gaps. P8 drops from one row to the other at the right.
# Each tap leaves its head or bridge on m2 straight towards the tree, through the gap
# between two units where the bridge is on the far side.

set cell_top 31.125
set unit_x0 50.865
set unit_pitch 6.21
set chain_y(top) 27.445
set chain_y(bottom) 3.68
set head_reach 2.3975

proc unit_x {column} {
    global unit_x0 unit_pitch
    return [expr {$unit_x0 + ($column - 1) * $unit_pitch}]
}

# Column and row of chain unit index: XRP01 to XRP08 left to right along the top row, XRP09
# to XRP16 right to left along the bottom.
proc chain_slot {index} {
    if {$index <= 8} {return [list $index top]}
    return [list [expr {17 - $index}] bottom]
}

for {set index 1} {$index <= 16} {incr index} {
    lassign [chain_slot $index] column row
    set name [format XRP%02d $index]
    place sky130_fd_pr__res_high_po_5p73 $name [unit_x $column] $chain_y($row) l 2.8 guard 0
}

# Head nets: {near far} of each unit, near being the head towards the tree.
proc head_nets {index} {
    if {$index <= 8} {
        return [list P[expr {2 * ($index / 2)}] P[expr {2 * (($index - 1) / 2) + 1}]]
    }
    set near P[expr {8 + 2 * (($index - 8) / 2)}]
    set far P[expr {9 + 2 * (($index - 9) / 2)}]
    if {$near eq "P16"} {set near B0}
    return [list $near $far]
}

proc head_y {row side} {
    global chain_y head_reach
    set toward [expr {$row eq "top" ? -1 : 1}]
    if {$side eq "far"} {set toward [expr {-$toward}]}
    return [expr {$chain_y($row) + $toward * $head_reach}]
}

# Each tap is taken at the middle of its bridge, or at the middle of its head at the ends.
for {set index 1} {$index <= 16} {incr index} {
    lassign [chain_slot $index] column row
    set x [unit_x $column]
    foreach side {near far} net [head_nets $index] {
        set y [head_y $row $side]
        owned m1 $net [expr {$x - 2.845}] [expr {$y - 1.0225}] [expr {$x + 2.845}] [expr {$y + 1.0225}]
        lappend tap_heads($net) [list $x $y $row $side]
    }
}
foreach net [array names tap_heads] {
    set points $tap_heads($net)
    lassign [lindex $points end] x y row side
    if {[llength $points] == 2 && [lindex $points 0 2] eq $row} {
        set x [expr {([lindex $points 0 0] + [lindex $points 1 0]) / 2.0}]
        wire m1 $net [expr {$x - 0.5}] [expr {$y - 1.0225}] [expr {$x + 0.5}] [expr {$y + 1.0225}]
    }
    set tap_x($net) $x
    set tap_y($net) $y
}

# BANDS
# Three bands of transmission gates between the chain rows: the taps' own gates under the
# top row (A) and over the bottom row (B), and the later levels, the code inverters and the
# switches in the middle (M). A band has an NMOS row and a PMOS row. Gate nets run on m1
# lines through the gate contacts: the complement TBk on the line outside each row and
# TRIMk on the line between the rows, so an NMOS gated by TBk and a PMOS gated by TRIMk
# take the outer and the inner contact respectively.

array set band {
    A {19.64 21.64}
    M {14.075 16.075}
    B {11.485 9.485}
}

proc band_rows {name} {
    global band
    return $band($name)
}

# The contact side (top or bottom) for a device of kind n or p facing outer or inner.
proc contact_side {name kind facing} {
    lassign [band_rows $name] y_n y_p
    set n_above [expr {$y_n > $y_p}]
    set toward_p [expr {$n_above ? "bottom" : "top"}]
    set toward_n [expr {$n_above ? "top" : "bottom"}]
    if {$kind eq "n"} {
        return [expr {$facing eq "inner" ? $toward_p : $toward_n}]
    }
    return [expr {$facing eq "inner" ? $toward_n : $toward_p}]
}

# Lower and upper edge of the line of a band: outer_n, inner or outer_p.
proc line_span {name which} {
    lassign [band_rows $name] y_n y_p
    if {$y_n > $y_p} {
        switch $which {
            outer_n {return [list [expr {$y_n + 0.66}] [expr {$y_n + 0.89}]]}
            inner {return [list [expr {$y_p + 0.705}] [expr {$y_n - 0.66}]]}
            outer_p {return [list [expr {$y_p - 0.935}] [expr {$y_p - 0.705}]]}
        }
    }
    switch $which {
        outer_n {return [list [expr {$y_n - 0.89}] [expr {$y_n - 0.66}]]}
        inner {return [list [expr {$y_n + 0.66}] [expr {$y_p - 0.705}]]}
        outer_p {return [list [expr {$y_p + 0.705}] [expr {$y_p + 0.935}]]}
    }
}

proc line_y {name which} {
    lassign [line_span $name $which] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc gate_line {name which net x1 x2} {
    lassign [line_span $name $which] y1 y2
    wire m1 $net $x1 $y1 $x2 $y2
}

# One MOS unit of a band, gated from the given line. Returns its channel centre y.
proc unit {band_name kind name model w x facing gate} {
    lassign [band_rows $band_name] y_n y_p
    set y [expr {$kind eq "n" ? $y_n : $y_p}]
    set side [contact_side $band_name $kind $facing]
    fet $name $model $w 0.15 $x $y $side
    set pad [pad_y $model $y $side]
    owned m1 $gate [expr {$x - 0.145}] [expr {$pad - 0.115}] [expr {$x + 0.145}] [expr {$pad + 0.115}]
    return $y
}

# A transmission gate at x with its strips at x - 0.22 (left) and x + 0.22 (right), both
# joined from row to row on m2. Kind X has its NMOS on TBk and its PMOS on TRIMk, kind Y
# the reverse.
proc tgate {band_name name x kind level left right} {
    if {$kind eq "X"} {
        set facing_n outer
        set facing_p inner
    } else {
        set facing_n inner
        set facing_p outer
    }
    set n_gate [expr {$facing_n eq "outer" ? "TB$level" : "TRIM${level}_BUF"}]
    set p_gate [expr {$facing_p eq "outer" ? "TB$level" : "TRIM${level}_BUF"}]
    set y_n [unit $band_name n ${name}N nfet_01v8 1 $x $facing_n $n_gate]
    set y_p [unit $band_name p ${name}P pfet_01v8 1 $x $facing_p $p_gate]
    foreach net [list $left $right] sx [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
        strip $net $sx $y_n
        strip $net $sx $y_p
        vwire m2 $net $sx $y_n $y_p 0.28
    }
}

# LEAF GATES
# Each tap's gate stands under its tap with its input strip on the tap's m2, and its output
# strip towards its partner.

set leaf_x0 [expr {[unit_x 1] - 3.0}]
set leaf_x1 [expr {[unit_x 8] + 0.8}]
for {set k 0} {$k <= 15} {incr k} {
    set net P$k
    set partner P[expr {$k ^ 1}]
    set band_name [expr {$k < 8 ? "A" : "B"}]
    set t $tap_x($net)
    if {$k == 8} {
        set t [lindex $tap_heads(P8) 1 0]
    }
    set partner_x $tap_x($partner)
    set toward [expr {$partner_x > $t ? 1 : -1}]
    set x [expr {$t + 0.22 * $toward}]
    set output M1[expr {$k / 2}]
    if {$toward > 0} {
        set left $net
        set right $output
    } else {
        set left $output
        set right $net
    }
    tgate $band_name [format XA%02d $k] $x [expr {$k % 2 ? "Y" : "X"}] 0 $left $right
    set output_x($k) [expr {$t + 0.44 * $toward}]
    lassign [band_rows $band_name] y_n y_p
    set head [expr {$k == 8 ? [lindex $tap_heads(P8) 1 1] : $tap_y($net)}]
    cut via1 $net $t $head
    vwire m2 $net $t $head $y_n 0.28
}

foreach band_name {A B} {
    gate_line $band_name outer_n TB0 $leaf_x0 $leaf_x1
    gate_line $band_name inner TRIM0_BUF $leaf_x0 $leaf_x1
    gate_line $band_name outer_p TB0 $leaf_x0 $leaf_x1
}

# LEAF OUTPUTS
# Each pair's output runs on an m3 track over its band to the m4 column that drops it to
# its gate in the middle band. Positions from here on are given from XRP01's centre.
proc rel {x} {
    global unit_x0
    return [expr {$unit_x0 + $x}]
}

proc track {net x1 x2 y} {
    hwire m3 $net $x1 $x2 $y 0.34
}

proc column {net x y1 y2} {
    vwire m4 $net $x $y1 $y2 0.4
}

# A via2 onto a strip's m2, which is drawn on to the track where the track lies beyond it.
proc drop {net x y_strip y} {
    vwire m2 $net $x $y_strip $y 0.28
    cut via2 $net $x $y
}

# {net band track_y column_x}
set leaf_routes {
    {M10 A 19.5 2.58}
    {M11 A 19.5 4.02}
    {M12 A 21.5 6.58}
    {M13 A 20.2 8.02}
    {M17 B 11.6 4.58}
    {M16 B 9.4 6.02}
    {M15 B 10.5 8.58}
    {M14 B 11.6 10.02}
}
array set middle_stack {A 15.75 B 14.4}

foreach route $leaf_routes {
    lassign $route net band_name y column_x
    set k [expr {2 * [string index $net 2]}]
    set xs [list $output_x($k) $output_x([expr {$k + 1}])]
    lassign [band_rows $band_name] y_n y_p
    foreach x $xs {
        drop $net $x [expr {$y < min($y_n, $y_p) ? min($y_n, $y_p) : $y_n}] $y
    }
    set cx [rel $column_x]
    lappend xs $cx
    track $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    cut via3 $net $cx $y
    column $net $cx $y $middle_stack($band_name)
    set column_of($net) $cx
}

# MIDDLE BAND
# From the left: the TRIM0 inverter, the second level in pairs, the TRIM1 inverter, the
# third level, the TRIM2 inverter, the last level, the TRIM3 inverter, the VFB hold and the
# EN inverter, all over one VIN well; then the lower switch and the upper switch in a well
# of its own. Each level's lines stop short of the next level's. An inverter closes its
# level on the right, with its output strip on the left, because its PMOS is 2 um wide and
# reaches through the outer line's height.

# {left_name right_name x left_input right_input left_kind level output}
set middle_pairs {
    {XB00 XB01 2.8 M10 M11 X 1 M20}
    {XB07 XB06 4.8 M17 M16 Y 1 M23}
    {XB02 XB03 6.8 M12 M13 X 1 M21}
    {XB05 XB04 8.8 M15 M14 Y 1 M22}
    {XC00 XC01 13.4 M20 M21 X 2 M30}
    {XC02 XC03 15.4 M22 M23 X 2 M31}
    {XD00 XD01 20.0 M30 M31 X 3 VFB}
}

lassign [band_rows M] middle_n middle_p
foreach pair $middle_pairs {
    lassign $pair left_name right_name x left_input right_input left_kind level output
    set right_kind [expr {$left_kind eq "X" ? "Y" : "X"}]
    tgate M $left_name [rel $x] $left_kind $level $left_input $output
    tgate M $right_name [rel [expr {$x + 1.0}]] $right_kind $level $output $right_input
    set strip_x($left_input) [rel [expr {$x - 0.22}]]
    set strip_x($right_input) [rel [expr {$x + 1.22}]]
    lappend outputs($output) [rel [expr {$x + 0.22}]] [rel [expr {$x + 0.78}]]
}

# An inverter at x: the NMOS on VSS, the 2 um PMOS on VIN with its channel moved up so that
# its inner edge lines up with the row, both gated from the inner line.
proc inverter {name x input output} {
    global middle_n middle_p
    set xl [expr {$x - 0.22}]
    set xr [expr {$x + 0.22}]
    unit M n ${name}N nfet_01v8 1 $x inner $input
    fet ${name}P pfet_01v8 2 0.15 $x [expr {$middle_p + 0.5}] bottom
    owned m1 $input [expr {$x - 0.145}] [expr {$middle_p - 0.935}] [expr {$x + 0.145}] [expr {$middle_p - 0.705}]
    strip $output $xl $middle_n
    owned m1 $output [expr {$xl - 0.115}] [expr {$middle_p - 0.5}] [expr {$xl + 0.115}] [expr {$middle_p + 1.5}]
    cut via1 $output $xl $middle_p
    vwire m2 $output $xl $middle_n $middle_p 0.28

    # The two inner gate contacts sit closer than the poly spacing, so they are merged.
    rect poly [expr {$x - 0.165}] [expr {$middle_n + 0.61}] [expr {$x + 0.165}] [expr {$middle_p - 0.655}]
    owned m1 VSS [expr {$xr - 0.115}] [expr {$middle_n - 0.5}] [expr {$xr + 0.115}] [expr {$middle_n + 0.5}]
    owned m1 VIN [expr {$xr - 0.115}] [expr {$middle_p - 0.5}] [expr {$xr + 0.115}] [expr {$middle_p + 1.5}]

    # Source to the substrate strip below, and to the well strip on the right.
    strip VSS $xr $middle_n
    vwire m2 VSS $xr $middle_n 12.78 0.28
    cut via1 VSS $xr 12.78
    cut mcon VSS $xr 12.78 x
    hwire m1 VIN $xr [expr {$x + 1.05}] 17.415 0.29
    cut mcon VIN [expr {$x + 1.05}] 17.415 x
}

set inverters {
    {XI0 0.6 TRIM0_BUF TB0}
    {XI1 11.4 TRIM1_BUF TB1}
    {XI2 18.0 TRIM2_BUF TB2}
    {XI3 22.6 TRIM3_BUF TB3}
    {XIE 28.6 EN_BUF ENB}
}
foreach entry $inverters {
    lassign $entry name x input output
    inverter $name [rel $x] $input $output
}

# {level outer_from outer_to inner_from inner_to}
set middle_lines {
    {0 0.2 1.9 -1.3 1.0}
    {1 2.4 11.3 2.4 12.5}
    {2 13.0 17.9 13.0 19.1}
    {3 19.6 22.5 19.6 23.7}
}
foreach entry $middle_lines {
    lassign $entry level outer_from outer_to inner_from inner_to
    gate_line M outer_n TB$level [rel $outer_from] [rel $outer_to]
    if {$level > 0} {gate_line M outer_p TB$level [rel $outer_from] [rel $outer_to]}
    gate_line M inner TRIM${level}_BUF [rel $inner_from] [rel $inner_to]
}
gate_line M outer_n ENB [rel 27.0] [rel 28.5]
gate_line M inner EN_BUF [rel 28.2] [rel 29.7]
foreach x {0.38 11.18 17.78 22.38 28.38} net {TB0 TB1 TB2 TB3 ENB} {
    wire m1 $net [rel [expr {$x - 0.115}]] [line_y M outer_n] [rel [expr {$x + 0.115}]] $middle_n
}
foreach x {11.18 17.78 22.38} net {TB1 TB2 TB3} {
    owned m1 $net [rel [expr {$x - 0.115}]] [expr {$middle_p - 0.5}] [rel [expr {$x + 0.115}]] [expr {$middle_p + 1.5}]
}

# VFB HOLD
# XHD's gate is tied to its drain over the top of the device.
set hold_x [rel 25.5]
place sky130_fd_pr__nfet_01v8_lvt XHD $hold_x [expr {$middle_n + 0.155}] w 1 l 1.5 nf 1 guard 0 topc 1 botc 0
set hold_vss [expr {$hold_x - 0.895}]
set hold_drain [expr {$hold_x + 0.895}]
strip VSS $hold_vss $middle_n
vwire m2 VSS $hold_vss $middle_n 12.78 0.28
cut via1 VSS $hold_vss 12.78
cut mcon VSS $hold_vss 12.78 x
owned m1 HOLD [expr {$hold_drain - 0.115}] [expr {$middle_n - 0.5}] [expr {$hold_drain + 0.115}] [expr {$middle_n + 0.5}]
wire m1 HOLD [expr {$hold_x - 0.145}] [expr {$middle_n + 0.66}] [expr {$hold_drain + 0.115}] [expr {$middle_n + 0.89}]
wire m1 HOLD [expr {$hold_drain - 0.115}] [expr {$middle_n + 0.4}] [expr {$hold_drain + 0.115}] [expr {$middle_n + 0.89}]
unit M n XHS nfet_01v8 1 [rel 27.4] outer ENB
owned m1 HOLD [rel 27.065] [expr {$middle_n - 0.5}] [rel 27.295] [expr {$middle_n + 0.5}]
owned m1 VFB [rel 27.505] [expr {$middle_n - 0.5}] [rel 27.735] [expr {$middle_n + 0.5}]
wire m1 HOLD [expr {$hold_drain - 0.115}] [expr {$middle_n - 0.15}] [rel 27.295] [expr {$middle_n + 0.15}]
cut via1 VFB [rel 27.62] $middle_n
lappend outputs(VFB) [rel 27.62]

# SECOND LEVEL INPUTS
# The leaf outputs' columns end on the input strips, those from band A at one height and
# those from band B at another, so that neighbouring columns never meet.
foreach route $leaf_routes {
    lassign $route net band_name
    set y $middle_stack($band_name)
    set x $column_of($net)
    drop $net $x [expr {$y > $middle_p ? $middle_p : $middle_n}] $y
    cut via3 $net $x $y
    wire m3 $net [expr {$x - 0.36}] [expr {$y - 0.17}] [expr {$x + 0.36}] [expr {$y + 0.17}]
}

# MIDDLE TRACKS
# {net y}
set middle_tracks {
    {M20 16.4}
    {M23 13.7}
    {M21 17.05}
    {M22 13.05}
    {M30 14.4}
    {M31 15.75}
}
foreach entry $middle_tracks {
    lassign $entry net y
    set xs $outputs($net)
    lappend xs $strip_x($net)
    foreach x $xs {
        drop $net $x [expr {$y > $middle_p ? $middle_p : $middle_n}] $y
    }
    track $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# WELLS AND TAPS
# The VIN wells of the three bands carry a strip of well taps along their outer edge, and
# the substrate strips above and below the middle band reach the strings' guard ring, which
# ties them to VSS. The middle band's well strip is cut round each inverter's PMOS.

set band_x0 [rel -2.9]
set band_x1 [expr {[unit_x 8] + 0.8}]
set switch_x0 [rel 33.6]
rect nwell $band_x0 20.48 $band_x1 23.365
rect nwell $band_x0 7.76 $band_x1 10.645
rect nwell $band_x0 14.915 [rel 30.2] 17.8
hstrip n [expr {$band_x0 + 0.3}] [expr {$band_x1 - 0.3}] 22.98
hstrip n [expr {$band_x0 + 0.3}] [expr {$band_x1 - 0.3}] 8.145
foreach {from to} {-2.6 -0.2 1.4 10.6 12.2 17.2 18.8 21.8 23.4 27.8 29.4 29.9} {
    hstrip n [rel $from] [rel $to] 17.415
}
hstrip p $ring_x2 [expr {$switch_x0 - 0.7}] 18.345
hstrip p $ring_x2 [expr {$switch_x0 - 0.7}] 12.78

# VIN ties: the well strips of bands A and B, and a rail over the substrate strip above the
# middle band for its well strip's pieces.
set vin_x [rel -2.6]
set vin_rail 18.35
foreach y {22.98 8.145} {
    tie_up VIN $vin_x $y m4
}
track VIN $vin_x [rel 29.65] $vin_rail
cut via3 VIN $vin_x $vin_rail
foreach x {-1.2 9.8 16.8 21.4 25.0 29.65} {
    cut mcon VIN [rel $x] 17.415 x
    climb VIN m1 m2 [rel $x] 17.415
    vwire m2 VIN [rel $x] 17.415 $vin_rail 0.28
    cut via2 VIN [rel $x] $vin_rail
}
column VIN $vin_x 8.145 [expr {$cell_top - 0.2}]

# LEAF GATE LINES
# Both outer lines of a leaf band carry TB0 and are joined at the left end.
foreach band_name {A B} {
    set y1 [line_y $band_name outer_n]
    set y2 [line_y $band_name outer_p]
    cut via1 TB0 [rel -2.2] $y1 x
    cut via1 TB0 [rel -2.2] $y2 x
    vwire m2 TB0 [rel -2.2] $y1 $y2 0.28
}

set tb0_x [rel 1.6]
set trim0_x [rel -1.0]
foreach y [list [line_y A outer_p] [line_y B outer_p] [line_y M outer_n]] {
    climb TB0 m1 m4 $tb0_x $y
}
column TB0 $tb0_x [line_y B outer_p] [line_y A outer_p]
foreach y [list [line_y A inner] [line_y B inner] [line_y M inner]] {
    climb TRIM0_BUF m1 m4 $trim0_x $y
}

# CODE AND ENABLE LINES
# The buffered code bits and enable rise to m3 tracks along the top edge, which bring them
# from the input buffers at the right.
set trim_x(TRIM0) $trim0_x
set trim_x(TRIM1) [rel 12.2]
set trim_x(TRIM2) [rel 18.8]
set trim_x(TRIM3) [rel 23.4]
foreach net {TRIM1 TRIM2 TRIM3} {
    climb ${net}_BUF m1 m4 $trim_x($net) [line_y M inner]
}
set en_x [rel 29.4]
climb EN_BUF m1 m4 $en_x [line_y M inner]

# LOWER SWITCH
# XCB as five 4 um fingers, whose gate contacts alternate top and bottom; both rows of
# contacts are joined on the left and fed from the EN column.
set switch_y 15.56
set lower_x [rel 31.9]
place sky130_fd_pr__nfet_01v8 XCB $lower_x $switch_y w 4 l 0.15 nf 5 guard 0
for {set k 0} {$k <= 5} {incr k} {
    set x [expr {$lower_x + ($k - 2.5) * 0.48}]
    if {$k % 2} {
        strip_wide BOT $x $switch_y 2.0
        drop BOT $x $switch_y $vin_rail
    } else {
        strip_wide VSS $x $switch_y 2.0
        vwire m2 VSS $x $switch_y 12.78 0.28
        cut via1 VSS $x 12.78
        cut mcon VSS $x 12.78 x
    }
}
set lower_gate_x [expr {$lower_x - 1.65}]
foreach side {1 -1} {
    set y [expr {$switch_y + $side * 2.275}]
    wire m1 EN_BUF [expr {$lower_gate_x - 0.15}] [expr {$y - 0.115}] [expr {$lower_x + 1.1}] [expr {$y + 0.115}]
}
vwire m1 EN_BUF $lower_gate_x [expr {$switch_y - 2.275}] [expr {$switch_y + 2.275}] 0.3
set en_low [expr {$switch_y - 2.275}]
cut via3 EN_BUF $en_x $en_low
track EN_BUF $en_x $lower_gate_x $en_low
climb EN_BUF m1 m3 $lower_gate_x $en_low

# UPPER SWITCH
# XCT in a VOUT well of its own: twenty 5 um fingers with their gate contacts on top, VOUT
# strips on an m3 comb over the upper half and TOP strips on one over the lower half.
set upper_x [rel 40.325]
set upper_y 15.4
place sky130_fd_pr__pfet_01v8_lvt XCT $upper_x [expr {$upper_y + 0.18}] w 5 l 0.35 nf 20 guard 0 topc 1 botc 0
rect nwell $switch_x0 12.4 [rel 48.0] 18.4
set comb(VOUT) [expr {$upper_y + 1.5}]
set comb(TOP) [expr {$upper_y - 1.5}]
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {$upper_x + ($k - 10) * 0.64}]
    set net [expr {$k % 2 ? "TOP" : "VOUT"}]
    owned m1 $net [expr {$x - 0.115}] [expr {$upper_y - 2.5}] [expr {$x + 0.115}] [expr {$upper_y + 2.5}]
    cut via1 $net $x $comb($net)
    cut via2 $net $x $comb($net)
}
set upper_gate_y [expr {$upper_y + 2.82}]
wire m1 ENB [expr {$upper_x - 6.2}] [expr {$upper_gate_y - 0.115}] [expr {$upper_x + 6.2}] [expr {$upper_gate_y + 0.115}]
set body_x [rel 47.4]
tap_strip n [expr {$body_x - 0.085}] 13.0 [expr {$body_x + 0.085}] 17.8
cut mcon VOUT $body_x $comb(VOUT)
climb VOUT m1 m3 $body_x $comb(VOUT)
track VOUT [expr {$upper_x - 6.4}] $body_x $comb(VOUT)
track TOP [expr {$upper_x - 6.4}] [expr {$upper_x + 6.0}] $comb(TOP)

# The gate from the EN inverter's output, over the top of XCB.
set enb_y 19.0
set enb_x [rel 34.1]
drop ENB [rel 28.38] $middle_p $enb_y
track ENB [rel 28.38] $enb_x $enb_y
drop ENB $enb_x $upper_gate_y $enb_y
cut via1 ENB $enb_x $upper_gate_y x

# FEEDFORWARD CAPACITOR
# Over the strings, top plate VOUT on m4, bottom plate VFB on m3 with its m4 bar on the right.
set cap_x 10.0
set cap_y 20.0
place sky130_fd_pr__cap_mim_m3_1 XCF $cap_x $cap_y w 14 l 14
set vfb_bar_x [expr {$cap_x + 7.67}]
set vfb_y 17.7
foreach x $outputs(VFB) {
    drop VFB $x $middle_n $vfb_y
}
track VFB [expr {$cap_x + 7.8}] [rel 27.62] $vfb_y

# STRING ENDS
# P0 and B0 run on m1 into the heads of XRP01 and XRP16. TOP and BOT climb at the edge of
# the strings and cross on m3: TOP under the bottom chain row to XCT's comb, BOT over the
# top band to XCB's drains. TOP, BOT and P8's drop each carry the string's 10 uA through
# about 25 ohm of single cuts and wire, which the capacitance-only extraction does not
# show. TOP's and BOT's cancel in the ratio; P8's lies above the reset tap and raises the
# output by about 0.25 mV.
set exit_x 47.2
foreach net {P0 B0} row {13 3} {
    hwire m1 $net $head_x(east) [expr {[unit_x 1] - 2.3}] [row_y $row] 0.4
}
foreach net {TOP BOT} row {2 12} {
    hwire m1 $net $head_x(east) $exit_x [row_y $row] 0.4
    climb $net m1 m3 $exit_x [row_y $row]
}
set top_x [rel 40.0]
track TOP $exit_x $top_x [row_y 2]
cut via3 TOP $top_x [row_y 2]
column TOP $top_x [row_y 2] $comb(TOP)
cut via3 TOP $top_x $comb(TOP)

set bot_y 23.75
set bot_x [rel 31.6]
vwire m3 BOT $exit_x [row_y 12] $bot_y 0.34
track BOT $exit_x $bot_x $bot_y
cut via3 BOT $bot_x $bot_y
column BOT $bot_x $vin_rail $bot_y
cut via3 BOT $bot_x $vin_rail
track BOT [expr {$lower_x - 0.72}] [expr {$lower_x + 1.2}] $vin_rail

# P8 drops from the top row to the bottom row beside its heads.
set p8_x [rel 45.67]
set p8_top [lindex $tap_heads(P8) 0 1]
set p8_bottom [lindex $tap_heads(P8) 1 1]
climb P8 m1 m4 $p8_x $p8_top
climb P8 m1 m4 $p8_x $p8_bottom
column P8 $p8_x $p8_bottom $p8_top

# VOUT from the capacitor's top plate down the strings, under the bottom chain row and up
# to XCT's comb.
set vout_x 5.0
set vout_y 1.5
set vout_x2 [rel 47.0]
cut via3 VOUT $vout_x $vout_y
track VOUT $vout_x $vout_x2 $vout_y
cut via3 VOUT $vout_x2 $vout_y
column VOUT $vout_x2 $vout_y $comb(VOUT)
cut via3 VOUT $vout_x2 $comb(VOUT)

# PORTS
# VOUT, VFB, VSS, VIN and EN reach the top edge on m4, TRIM0 to TRIM3 the bottom edge.
set vss_x $ring_x2
climb VSS li m4 $vss_x $ring_y2
column VOUT $vout_x $vout_y [expr {$cell_top - 0.2}]
column VFB $vfb_bar_x 26.9 [expr {$cell_top - 0.2}]
column VSS $vss_x $ring_y2 [expr {$cell_top - 0.2}]

# INPUT BUFFERS
# Five buffers side by side right of the upper switch, TRIM0 to TRIM3 and EN from the left,
# under m3 tracks that run along the top edge over the chain's upper row. The raw code bits
# rise from the bottom edge on m4 to the buffers' inputs below the tracks, and the raw EN
# drops from the top edge to its input above them. The lowest track clears P8's pad.
set bank_x0 [rel 49.435]
set bank_y0 24.4
set bank_nets {TRIM0 TRIM1 TRIM2 TRIM3 EN}
set index 0
foreach net $bank_nets {
    set bank_x($net) [expr {$bank_x0 + $index * $inbuf_width}]
    box values 0 0 0 0
    getcell flareg_inbuf child 0 0 parent [snapped $bank_x($net)]um [snapped $bank_y0]um
    identify XBUF$net
    foreach pin [array names inbuf_pin] {
        set x [expr {$bank_x($net) + $inbuf_pin($pin)}]
        set pin_net [dict get [list VSS VSS VIN VIN IN $net OUT ${net}_BUF] $pin]
        owned m2 $pin_net [expr {$x - 0.14}] $bank_y0 [expr {$x + 0.14}] [expr {$bank_y0 + $inbuf_height}]
    }
    incr index
}

# {net y left_x pins}
set bank_tracks [list \
    [list TRIM3_BUF 25.7 $trim_x(TRIM3) OUT] \
    [list TRIM2_BUF 26.34 $trim_x(TRIM2) OUT] \
    [list TRIM1_BUF 26.98 $trim_x(TRIM1) OUT] \
    [list TRIM0_BUF 27.62 $trim_x(TRIM0) OUT] \
    [list VSS 28.26 $vss_x VSS] \
    [list VIN 28.9 $vin_x VIN] \
    [list EN_BUF 29.54 $en_x OUT]]
foreach entry $bank_tracks {
    lassign $entry net y left_x pin
    cut via3 $net $left_x $y
    set xs [list $left_x]
    foreach input $bank_nets {
        if {$pin eq "OUT" && "${input}_BUF" ne $net} continue
        set x [expr {$bank_x($input) + $inbuf_pin($pin)}]
        cut via2 $net $x $y
        lappend xs $x
    }
    track $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    set bank_track($net) $y
}

# Columns from the code and enable lines up to their tracks.
column TRIM0_BUF $trim0_x [line_y B inner] $bank_track(TRIM0_BUF)
foreach net {TRIM1 TRIM2 TRIM3} {
    column ${net}_BUF $trim_x($net) [line_y M inner] $bank_track(${net}_BUF)
}
column EN_BUF $en_x $en_low $bank_track(EN_BUF)

# Raw inputs: the code bits from the bottom edge, EN from the top edge.
proc raw_input {net x y end} {
    cut via3 $net $x $y
    cut via2 $net $x $y
    wire m3 $net [expr {$x - 0.36}] [expr {$y - 0.17}] [expr {$x + 0.36}] [expr {$y + 0.17}]
    column $net $x $y $end
    label_net $net m4 $x $end
}
foreach net {TRIM0 TRIM1 TRIM2 TRIM3} {
    raw_input $net [expr {$bank_x($net) + $inbuf_pin(IN)}] [expr {$bank_y0 + 0.35}] 0.2
}
raw_input EN [expr {$bank_x(EN) + $inbuf_pin(IN)}] [expr {$bank_y0 + $inbuf_height - 0.3}] \
    [expr {$cell_top - 0.2}]

foreach net {VOUT VFB VSS VIN} x [list $vout_x $vfb_bar_x $vss_x $vin_x] {
    label_net $net m4 $x [expr {$cell_top - 0.2}]
}

clash_check

# Only one GDS is written in a session: Magic leaves the precision resistor marker (RPM)
# out of every cell that it writes a second time.
select top cell
gds write [file join $out flareg_divider.gds]
quit -noprompt
