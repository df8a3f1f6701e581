set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file delete [file join $out flareg.gds] [file join $out flareg.lef]
drc off
units internal
snap internal

source [file join $root layout draw.tcl]

# BLOCKS
# Each block comes from the GDS that its own script wrote. The kit's generated cells are
# named by a hash of their parameters, so a cell that two blocks share is the same cell.

foreach block {flareg_core flareg_pass flareg_divider} {
    set gds [file join $out $block.gds]
    if {![file exists $gds]} {fail "$gds is missing; make layout draws the blocks first"}
    gds read $gds
}

# Bounding box and port positions of a block, in um in its own coordinates.
proc outline {block} {
    load $block
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
}

proc port_at {block net} {
    load $block
    select top cell
    if {[catch {findlabel $net}]} {fail "$block has no label $net"}
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
}

set ports(flareg_core) {VFB VSS VIN VOUT GATE EN VREF DISCH VC_AMP VC_M1}
set ports(flareg_pass) {GATE VIN VOUT}
set ports(flareg_divider) {VOUT VFB VSS VIN EN TRIM0 TRIM1 TRIM2 TRIM3}
foreach block {flareg_core flareg_pass flareg_divider} {
    set box($block) [outline $block]
    foreach net $ports($block) {
        set port($block,$net) [port_at $block $net]
    }
}

# FLOOR PLAN
# The pass array and the divider stand in one strip below the core, the divider under the
# core's port columns and the pass array at the right, flush with the core's right edge so
# that VIN and VOUT leave the IP there. A channel of m3 tracks between the strip and the
# core joins the blocks. Every core port column that reaches the core's bottom edge drops
# on m4 to its own track, and so does every block port that meets the strip's top edge.

set strip_height [expr {max([lindex $box(flareg_pass) 3], [lindex $box(flareg_divider) 3])}]
set track_pitch 0.7
set track_width 0.4

# Tracks from the strip upwards, a slot 0.7 um, the core having no metal 3 within 0.5 um of
# its bottom edge. Extraction is capacitance only, so the long tracks' resistance is worked
# out here at 0.047 ohm/sq for metal 3:
# - VOUT, 3 slots (1.8 um), 262 um from the pass array's pin end to the core's column:
#   6.8 ohm. It carries the 77 uA that the core and the divider draw from VOUT (0.5 mV) and
#   the Miller and slew capacitors' current on a load step (about 0.6 mA; with their 60 pF
#   a time constant of 0.4 ns).
# - VIN, 2 slots (1.1 um), 267 um: 11 ohm, 2.6 mV at the core's 0.23 mA.
# - GATE, 2 slots, 204 um: 8.7 ohm into the pass array's 4.7 pF, 41 ps.
# - VSS takes the discharge current over only the 2.6 um from the core's column to the pin.
set channel {VSS 1 VREF 1 DISCH 1 EN 1 VFB 1 VIN 2 VOUT 3 GATE 2}
set y [expr {$strip_height + 0.6}]
foreach {net slots} $channel {
    set track_y($net) [expr {$y + $slots * $track_pitch / 2.0}]
    set track_w($net) [expr {$slots * $track_pitch - $track_pitch + $track_width}]
    set track_cuts($net) {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend track_cuts($net) [expr {($slot - ($slots - 1) / 2.0) * $track_pitch}]
    }
    set y [expr {$y + $slots * $track_pitch}]
}
set core_y [expr {$y + 0.3}]

set divider_x 24.0
set pass_x [expr {[lindex $box(flareg_core) 2] - [lindex $box(flareg_pass) 2]}]
if {$divider_x + [lindex $box(flareg_divider) 2] + 2.0 > $pass_x + [lindex $box(flareg_pass) 0]} {
    fail "the divider and the pass array overlap in the strip"
}

load flareg
foreach {block instance x y} [list flareg_core XCORE 0 $core_y \
                                  flareg_pass XPASS $pass_x 0 \
                                  flareg_divider XDIV $divider_x 0] {
    box values 0 0 0 0
    getcell $block child 0 0 parent [snapped $x]um [snapped $y]um
    identify $instance
    set origin($block) [list $x $y]
}

# ROUTES
# A track runs between the farthest of its drops. Drops are m4 stubs from a block's port to
# the track, with a via3 at every slot of the track.

proc drop {net x y_from} {
    global track_y track_cuts reach
    set y $track_y($net)
    set ends [list $y_from]
    foreach offset $track_cuts($net) {lappend ends [expr {$y + $offset}]}
    rect m4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ends]
    foreach offset $track_cuts($net) {via via3 $x [expr {$y + $offset}] x}
    lappend reach($net) $x
}

# Core columns: the port's label sits on its column, and the column runs to the core's
# bottom edge, except DISCH's, which starts above the slew block and is carried down here
# on the same x, where the core has no metal 4.
foreach net {VFB VSS VIN VOUT GATE EN VREF DISCH} {
    lassign $port(flareg_core,$net) x y
    drop $net $x [expr {$core_y + 0.5}]
}
lassign $port(flareg_core,DISCH) x y
rect m4 [expr {$x - 0.4}] [expr {$core_y + 0.5}] [expr {$x + 0.4}] [expr {$core_y + 104.3}]

# Divider and pass array: their stubs meet the strip's top edge. The pass array's VIN and
# VOUT stubs carry no label of their own: they stand 0.8 um and 3.8 um inside its right
# edge, at the pin end of its straps.
set sense(VIN) 0.8
set sense(VOUT) 3.8
foreach {block nets} {flareg_divider {VOUT VFB VSS VIN EN} flareg_pass {GATE VIN VOUT}} {
    lassign $origin($block) x0 y0
    set top [expr {$y0 + [lindex $box($block) 3]}]
    foreach net $nets {
        lassign $port($block,$net) x y
        if {$block eq "flareg_pass" && [info exists sense($net)]} {
            set x [expr {[lindex $box($block) 2] - $sense($net)}]
        }
        drop $net [expr {$x0 + $x}] [expr {$top - 0.3}]
    }
}

# Left-edge pins reach x = 0.
foreach net {VSS VREF DISCH EN} {
    lappend reach($net) 0.25
}

foreach net [array names reach] {
    set xs $reach($net)
    set hw [expr {$track_w($net) / 2.0}]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$track_y($net) - $hw}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$track_y($net) + $hw}]
}

# VC_AMP AND VC_M1
# The boost loop closes inside the IP: a bar on m4 between the two columns, at their labels.
lassign $port(flareg_core,VC_AMP) xa ya
lassign $port(flareg_core,VC_M1) xm ym
rect m4 $xm [expr {$core_y + $ya - 0.4}] $xa [expr {$core_y + $ya + 0.4}]

# PINS
# Each pin is a piece of its own route at the IP's edge, labelled whole, so that the LEF
# pin has the size of the metal that a user meets there.
proc pin {net layer x1 y1 x2 y2} {
    set kind {VIN {inout power} VSS {inout ground} VOUT {output power}}
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    if {[dict exists $kind $net]} {
        lassign [dict get $kind $net] direction use
    } else {
        lassign {input signal} direction use
    }
    port class $direction
    port use $use
}

foreach net {VREF DISCH EN} {
    set hw [expr {$track_w($net) / 2.0}]
    pin $net m3 0 [expr {$track_y($net) - $hw}] 2.0 [expr {$track_y($net) + $hw}]
}

# VSS has a pad of its own in the free corner left of the divider, so that the ground
# reaches the IP on 30 um of edge rather than on one track. A neck joins it to the track,
# because metal 3 wider than 3 um needs 0.4 um to the VREF track next to VSS's.
set pad_top [expr {$track_y(VSS) - $track_w(VSS) / 2.0 - 0.5}]
rect m3 1.0 $pad_top 3.0 $track_y(VSS)
pin VSS m3 0 0.5 10.0 $pad_top

foreach net {TRIM0 TRIM1 TRIM2 TRIM3} {
    lassign $port(flareg_divider,$net) x y
    set x [expr {$divider_x + $x}]
    pin $net m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
# VIN and VOUT leave on the pass array's straps, 12 um wide, at the IP's right edge.
set right [expr {$pass_x + [lindex $box(flareg_pass) 2]}]
foreach net {VIN VOUT} {
    lassign $port(flareg_pass,$net) x y
    pin $net m4 [expr {$right - 2.0}] [expr {$y - 5.5}] $right [expr {$y + 5.5}]
}

select top cell
gds write [file join $out flareg.gds]
lef write [file join $out flareg.lef] -hide
quit -noprompt
