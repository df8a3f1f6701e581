set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
# Magic exits with status 0 after a Tcl error, so the old GDS goes first and a failed run
# leaves none behind.
file delete [file join $out flareg_pass.gds]
drc off
units internal
snap internal

source [file join $root layout draw.tcl]

# UNITS FROM THE SCHEMATIC
set file [open [file join $root cells flareg_pass.spice]]
set names {}
set sizes {}
foreach line [split [read $file] \n] {
    if {[regexp {^(X\S+) VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=(\S+) L=(\S+) nf=(\d+)} $line -> name w l nf]} {
        lappend names $name
        lappend sizes [list $w $l $nf]
    }
}
close $file
if {[llength $names] == 0 || [llength [lsort -unique $sizes]] != 1} {
    fail "the schematic must hold one or more pass units of one size"
}
lassign [lindex $sizes 0] total_width length fingers
if {$fingers % 2} {fail "an odd finger count would put a drain at the end of a unit"}
set width [expr {double($total_width) / $fingers}]
set count [llength $names]

# The generator stretches the finger pitch to an effective length of 0.185 um and below
# 0.26 um contacts the fingers' gates from alternate sides, odd fingers at the top.
set pitch [expr {2 * ceil((max($length, 0.185) / 2 + 0.145) * 200 - 1e-6) / 200.0}]
set alternate [expr {$length < 0.26}]
set half [expr {$width / 2.0}]

# STRAP WIDTH
# SkyWater's design rules hold no current-density rule. The kit's own figures are in the
# technology LEF of its sky130_fd_sc_hd library (sky130_fd_sc_hd__nom.tlef, LAYER met3 and
# LAYER met4, DCCURRENTDENSITY AVERAGE): 6.8 mA/um of width at Tj = 90 C, and 0.48 mA for a
# via2 or via3 cut. We derate them to 125 C by Black's equation with n = 2 and Ea = 0.9 eV,
# a factor of 0.28, which leaves 1.9 mA/um and 0.135 mA a cut. Where a strap meets its pin
# the full 20 mA runs on met4 alone, which needs 10.4 um.
set strap_width 12.0

# FLOOR PLAN
# The VIN strap fills the lower half of the cell and the VOUT strap the upper half, both on
# met3 and met4 over the device row, and they meet at its centre line. The stubs stand in
# a band above the VOUT strap.
set centre [expr {$strap_width + 0.2}]
set vout_bottom [expr {$centre + 0.2}]
set vout_top [expr {$vout_bottom + $strap_width}]
set stub_y [expr {$vout_top + 0.75}]
set top [expr {$stub_y + 0.65}]

set ring_left 0.6
set first_strip [expr {$ring_left + 0.6 + 0.145}]
set unit_span [expr {$fingers * $pitch}]
set dummy_left [expr {$first_strip + $pitch}]
set unit_x {}
for {set index 0} {$index < $count} {incr index} {
    lappend unit_x [expr {$first_strip + 2 * $pitch + ($index + 0.5) * $unit_span}]
}
set last_strip [expr {$first_strip + 4 * $pitch + $count * $unit_span}]
set dummy_right [expr {$last_strip - $pitch}]
set ring_right [expr {$last_strip + 0.145 + 0.6}]
set sense_x [expr {$ring_right + 1.0}]
set right [expr {$sense_x + 0.8}]

# STRIPS
# Every source and drain strip runs up to m2 over its whole length, and to its strap through
# a column of via2 cuts in that strap's half of the row.
set reach [expr {$half - 0.1}]

proc strip {x net} {
    global centre reach
    rect via1 [expr {$x - 0.13}] [expr {$centre - $reach}] [expr {$x + 0.13}] [expr {$centre + $reach}]
    if {$net eq "VIN"} {
        rect via2 [expr {$x - 0.14}] [expr {$centre - $reach + 0.1}] [expr {$x + 0.14}] [expr {$centre - 0.5}]
    } else {
        rect via2 [expr {$x - 0.14}] [expr {$centre + 0.5}] [expr {$x + 0.14}] [expr {$centre + $reach - 0.1}]
    }
}

# Outer edges of the gate pads of a device centred at x, at the top (side 1) or bottom (side -1).
proc pad_edges {x fingers side} {
    global pitch alternate
    set edges {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        if {!$alternate || ($finger % 2) == ($side > 0)} {
            set fx [expr {$x + ($finger + 0.5 - $fingers / 2.0) * $pitch}]
            lappend edges [expr {$fx - 0.145}] [expr {$fx + 0.145}]
        }
    }
    return [list [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges]]
}

load flareg_pass

# PASS UNITS
foreach name $names x $unit_x {
    place sky130_fd_pr__pfet_01v8 $name $x $centre w $width l $length nf $fingers guard 0
    for {set index 0} {$index <= $fingers} {incr index} {
        strip [expr {$x + ($index - $fingers / 2.0) * $pitch}] [expr {$index % 2 ? "VOUT" : "VIN"}]
    }

    # Gate bars. A poly bar joins the fingers above the diffusion, so the fingers contacted
    # only at the bottom are fed from the top too. An m1 bar joins the pads on each side,
    # which alone would be under the minimum m1 area.
    set first [expr {$x - $unit_span / 2.0 + $pitch / 2.0}]
    set last [expr {$x + $unit_span / 2.0 - $pitch / 2.0}]
    rect poly [expr {$first - $length / 2.0}] [expr {$centre + $half + 0.13}] \
        [expr {$last + $length / 2.0}] [expr {$centre + $half + 0.485}]
    foreach side {1 -1} {
        lassign [pad_edges $x $fingers $side] x1 x2
        rect m1 $x1 [expr {$centre + $side * ($half + 0.205)}] $x2 [expr {$centre + $side * ($half + 0.435)}]
    }
}

# DUMMIES
# Two fingers at each end, with source, drain and gate on VIN. Each pad is tied to the
# outer strip on m1 at the level of the pads.
foreach {name x side} [list DUMMY_LEFT $dummy_left -1 DUMMY_RIGHT $dummy_right 1] {
    place sky130_fd_pr__pfet_01v8 $name $x $centre w $width l $length nf 2 guard 0
    foreach index {-1 0 1} {strip [expr {$x + $index * $pitch}] VIN}
    set outer [expr {$x + $side * $pitch}]
    foreach level {1 -1} {
        lassign [pad_edges $x 2 $level] x1 x2
        if {$side < 0} {set x1 [expr {$outer - 0.13}]} else {set x2 [expr {$outer + 0.13}]}
        set y1 [expr {$centre + $level * ($half + 0.205)}]
        set y2 [expr {$centre + $level * ($half + 0.435)}]
        rect m1 $x1 $y1 $x2 $y2
        rect m1 [expr {$outer - 0.13}] [expr {$centre + $level * ($half - 0.1)}] [expr {$outer + 0.13}] $y2
    }
}

# GATE TREE
# Every unit is fed from one point through paths of equal length on m2. Each merge point
# is placed so that both branches below it are equally long, as in a zero-skew clock tree,
# and every tree level has its own track, so no branch crosses another. Groups left of the
# middle put their larger part towards the middle and groups right of it mirror them.
set leaf_y [expr {$centre + $half + 0.32}]
set track_pitch 0.8
set middle_x [expr {([lindex $unit_x 0] + [lindex $unit_x end]) / 2.0}]

proc branch {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# Returns the merge point, the path length below it and the tree level of units first to last.
proc gate_tree {first last} {
    global unit_x leaf_y track_pitch middle_x
    if {$first == $last} {
        set x [lindex $unit_x $first]
        via via1 $x $leaf_y x
        return [list $x 0.0 0]
    }
    set size [expr {$last - $first + 1}]
    set group_x [expr {([lindex $unit_x $first] + [lindex $unit_x $last]) / 2.0}]
    set left_size [expr {$group_x < $middle_x - 1e-6 ? $size / 2 : ($size + 1) / 2}]
    lassign [gate_tree $first [expr {$first + $left_size - 1}]] left_x left_length left_level
    lassign [gate_tree [expr {$first + $left_size}] $last] right_x right_length right_level
    set level [expr {max($left_level, $right_level) + 1}]
    set left_rise [expr {$left_length + ($level - $left_level) * $track_pitch}]
    set right_rise [expr {$right_length + ($level - $right_level) * $track_pitch}]
    set x [expr {($left_x + $right_x + $right_rise - $left_rise) / 2.0}]
    if {$x < $left_x || $x > $right_x} {fail "no balanced merge point for units $first to $last"}
    set y [expr {$leaf_y + $level * $track_pitch}]
    rect m2 $left_x [expr {$y - 0.15}] $right_x [expr {$y + 0.15}]
    branch $left_x [expr {$leaf_y + $left_level * $track_pitch}] $y
    branch $right_x [expr {$leaf_y + $right_level * $track_pitch}] $y
    return [list $x [expr {$left_rise + $x - $left_x}] $level]
}

lassign [gate_tree 0 [expr {$count - 1}]] gate_x gate_length gate_level
branch $gate_x [expr {$leaf_y + $gate_level * $track_pitch}] $stub_y
puts [format "pass.tcl: a gate path of %.2f um to each of %d units" $gate_length $count]

# GUARD RING
# An n-tap ring on VIN ties the well, and stacks on its lower side join it to the VIN strap.
set ring_bottom [expr {$centre - $half - 1.0}]
set ring_top [expr {$centre + $half + 1.0}]
set tap_half 0.085
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right $ring_bottom \
                           $ring_left $ring_top $ring_right $ring_top \
                           $ring_left $ring_bottom $ring_left $ring_top \
                           $ring_right $ring_bottom $ring_right $ring_top] {
    rect nsd [expr {$x1 - $tap_half - 0.12}] [expr {$y1 - $tap_half - 0.12}] [expr {$x2 + $tap_half + 0.12}] [expr {$y2 + $tap_half + 0.12}]
    rect nsc [expr {$x1 - $tap_half}] [expr {$y1 - $tap_half}] [expr {$x2 + $tap_half}] [expr {$y2 + $tap_half}]
    if {$y1 == $y2} {
        rect li [expr {$x1 - $tap_half - 0.08}] [expr {$y1 - $tap_half}] [expr {$x2 + $tap_half + 0.08}] [expr {$y2 + $tap_half}]
    } else {
        rect li [expr {$x1 - $tap_half}] [expr {$y1 - $tap_half - 0.08}] [expr {$x2 + $tap_half}] [expr {$y2 + $tap_half + 0.08}]
    }
}
rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
foreach x $unit_x {stack li m3 $x $ring_bottom}

# STRAPS
# Extraction is capacitance only, so the straps' resistance is worked out here by hand for
# 12 units of 115 um at L = 0.18 um. A strap is 121 um long, of which the units take 115 um,
# and met3 and met4 have 0.047 ohm/sq each (the technology LEF above, RESISTANCE RPERSQ),
# 0.0235 ohm/sq together. The farthest unit sees the lead-in from the pin (3.5 um, 0.29 sq)
# and half the array (57.6 um, 4.8 sq) at the full 20 mA. The 8,428 via3 cuts that join
# met3 to met4 on each strap come to 0.4 mohm.

# VIN strap: met3 + met4, 12 um wide. Rule 1.9 mA/um at 125 C, 20 mA, so margin 1.15 on met4
# alone at the pin and 2.3 with met3 along the array. End to end 10.1 sq, 0.24 ohm, and
# 0.0235 x 5.1 sq x 20 mA = 2.4 mV to the farthest unit. Each of the 121 source strips
# joins it through 5 via2 cuts (0.68 ohm) and 17 via1 cuts (0.26 ohm) at about 0.17 mA, so
# 0.12 and 0.04 mV more, and 0.03 mA a via2 cut against 0.135.
rect m3 0 0 $right $strap_width
rect m4 0 0 $right $strap_width
rect via3 0.3 0.3 [expr {$right - 0.3}] [expr {$strap_width - 0.3}]
label_net VIN m4 [expr {$right - 0.5}] [expr {$strap_width / 2.0}]

# VOUT strap: met3 + met4, 12 um wide. Rule 1.9 mA/um at 125 C, 20 mA, so margin 1.15 on met4
# alone at the pin and 2.3 with met3 along the array. End to end 10.1 sq, 0.24 ohm, and
# 2.4 mV to the farthest unit. Each of the 120 drain strips joins it through 5 via2 cuts
# (0.68 ohm) and 17 via1 cuts (0.26 ohm) at about 0.17 mA, so 0.12 and 0.04 mV more.
rect m3 0 $vout_bottom $right $vout_top
rect m4 0 $vout_bottom $right $vout_top
rect via3 0.3 [expr {$vout_bottom + 0.3}] [expr {$right - 0.3}] [expr {$vout_top - 0.3}]
label_net VOUT m4 [expr {$right - 0.5}] [expr {($vout_bottom + $vout_top) / 2.0}]

# STUBS AT THE TOP EDGE
# The core's VIN and the regulator's VOUT sense are taken at the pin end, so that no strap
# drop lies inside the loop. VIN climbs under the VOUT strap on m2.
rect m4 [expr {$gate_x - 0.2}] [expr {$stub_y - 0.2}] [expr {$gate_x + 0.2}] $top
stack m2 m4 $gate_x $stub_y
label_net GATE m4 $gate_x [expr {$top - 0.2}]

via via2 $sense_x [expr {$strap_width - 0.6}]
branch $sense_x [expr {$strap_width - 0.6}] $stub_y
stack m2 m4 $sense_x $stub_y
rect m4 [expr {$sense_x - 0.2}] [expr {$stub_y - 0.2}] [expr {$sense_x + 0.2}] $top

set vout_sense [expr {$sense_x - 3.0}]
rect m4 [expr {$vout_sense - 0.2}] [expr {$vout_top - 0.5}] [expr {$vout_sense + 0.2}] $top

# Only one GDS is written in a session: Magic leaves the precision resistor marker (RPM)
# out of every cell that it writes a second time.
select top cell
if {[lrange [box values] 0 1] ne {0 0}} {fail "the cell's lower left corner is not at the origin"}
puts [format "pass.tcl: flareg_pass is %.3f um wide and %.3f um tall" $right $top]
gds write [file join $out flareg_pass.gds]
quit -noprompt
