set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
# Magic exits with status 0 after a Tcl error, so the old GDS goes first and a failed run
# leaves none behind.
file delete [file join $out flareg_core.gds]
drc off
units internal
snap internal

source [file join $root layout draw.tcl]
source [file join $root layout inbuf.tcl]

# ROUTING MODEL
# Each device row has a channel of m3 tracks below it for drains and sources and one above
# it for gates. Pins drop to their track on m2 at their own x, so drops never cross.
# Tracks reach left to a vertical m4 link, either a block port column (shared by all
# blocks) or a link of the block's own. A strap is a track three times as wide on two
# slots of the channel, reached through two cuts at every via.

set track_pitch 0.8
set track_width 0.4
set link_width 0.4

proc block_begin {name} {
    global block pins tracks links link_next columns riser_ends straps
    set block $name
    array unset pins
    array unset tracks
    array unset links
    array unset riser_ends
    array unset straps
    set link_next $columns(internal)
    set ::block_right 0
    load $name
}

proc pin {channel net x y} {
    global pins
    lappend pins($channel,$net) [list $x $y]
}

# Assigns tracks in the order given, from y0 away from the row (dir -1 or +1).
proc channel_tracks {channel nets y0 dir {wide {}}} {
    global tracks track_pitch straps
    set offset 0.0
    foreach net $nets {
        set slots 1
        if {[lsearch -exact $wide $net] >= 0} {
            set slots 2
            set straps($channel,$net) 1
        }
        set tracks($channel,$net) [expr {$y0 + $dir * ($offset + $slots * $track_pitch / 2.0)}]
        set offset [expr {$offset + $slots * $track_pitch}]
    }
    return [expr {$y0 + $dir * $offset}]
}

# Cut offsets from a track's centre line.
proc cuts {key} {
    global straps
    if {[info exists straps($key)]} {return {-0.3 0.3}}
    return {0}
}

proc drops {channel} {
    global pins tracks
    foreach key [array names pins $channel,*] {
        set net [lindex [split $key ,] 1]
        set ty $tracks($key)
        set offsets [cuts $key]
        foreach point $pins($key) {
            lassign $point x y
            set ends [list $y]
            foreach offset $offsets {lappend ends [expr {$ty + $offset}]}
            rect m2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ends]
            foreach offset $offsets {via via2 $x [expr {$ty + $offset}]}
        }
    }
}

# Every net on two or more tracks gets a link of its own, unless a port column or a MIM
# riser joins it already.
proc assign_links {ports} {
    global tracks links columns link_next
    foreach key [array names tracks] {
        set net [lindex [split $key ,] 1]
        incr count($net)
    }
    foreach net $ports {
        lappend links($net) $columns($net)
    }
    foreach net [array names count] {
        if {[lsearch -exact $ports $net] >= 0} {
            continue
        } elseif {$count($net) > 1 && ![info exists links($net)]} {
            lappend links($net) $link_next
            set link_next [expr {$link_next + 1.0}]
        }
    }
}

proc draw_tracks {} {
    global pins tracks links track_width
    foreach key [array names tracks] {
        set net [lindex [split $key ,] 1]
        set ty $tracks($key)
        set xs {}
        if {[info exists pins($key)]} {
            foreach point $pins($key) {lappend xs [lindex $point 0]}
        }
        if {[info exists links($net)]} {
            foreach x $links($net) {
                lappend xs $x
                foreach offset [cuts $key] {via via3 $x [expr {$ty + $offset}]}
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set hw [expr {$track_width / 2.0}]
        if {[llength [cuts $key]] > 1} {set hw [expr {3 * $hw}]}
        drawn m3 $net $x1 [expr {$ty - $hw}] $x2 [expr {$ty + $hw}]
    }
}

# Paints a track or link and keeps it for the clash check of blocks that share a band.
proc drawn {layer net x1 y1 x2 y2} {
    global drawn_wires block
    rect $layer $x1 $y1 $x2 $y2
    lappend drawn_wires($block) [list $layer $net $x1 $y1 $x2 $y2]
}

# Port columns run the height of the block and carry the port's label. Other links run
# between the farthest of their tracks and riser ends.
proc draw_links {ports ymin ymax} {
    global links tracks link_width column_width columns riser_ends
    foreach net [array names links] {
        foreach x $links($net) {
            if {[info exists columns($net)] && $x == $columns($net)} {
                set hw [expr {$column_width / 2.0}]
                rect m4 [expr {$x - $hw}] $ymin [expr {$x + $hw}] $ymax
                label_net $net m4 $x [expr {$ymin + 0.5}]
                continue
            }
            set ys {}
            foreach key [array names tracks *,$net] {
                foreach offset [cuts $key] {lappend ys [expr {$tracks($key) + $offset}]}
            }
            if {[info exists riser_ends($net,$x)]} {lappend ys $riser_ends($net,$x)}
            set hw [expr {$link_width / 2.0}]
            drawn m4 $net [expr {$x - $hw}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                [expr {$x + $hw}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        }
    }
}

# DEVICES
# A MOS entry is one generated cell with nf fingers. Strips alternate source, drain, source
# from the left, so an even nf keeps the drain inside. Matched devices are split into
# single-finger cells, which the row interleaves, and so is every device shorter than
# 0.26 um, whose fingers the generator would contact from alternate sides. The bottom gate
# contact is only padded out to the minimum metal area, because the generator centres a
# device without it on its bounding box rather than on its channel.

proc strip_pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {set l 0.185}
    return [expr {$l + 0.29}]
}

proc poly_gap {model} {
    if {[string match *pfet* $model]} {return 0.32}
    return 0.275
}

# Returns the x reach of the device either side of x.
proc mos_width {model w l nf} {
    set pitch [strip_pitch $l $nf]
    return [expr {($nf * $pitch + 0.29) / 2.0}]
}

proc mos {name model w l nf x y d g s} {
    if {$nf > 1 && $l < 0.26} {
        puts stderr "flareg_core.tcl: $name has $nf fingers of L = $l um, draw it as single fingers"
        exit 1
    }
    place sky130_fd_pr__$model $name $x $y w $w l $l nf $nf guard 0
    set pitch [strip_pitch $l $nf]
    set first [expr {$x - $nf * $pitch / 2.0}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set sx [expr {$first + $strip * $pitch}]
        set net [expr {$strip % 2 ? $d : $s}]
        if {[lsearch -exact $::row(straps) $net] >= 0} {
            strip_vias $sx $y $w
        } else {
            via via1 $sx $y y
        }
        pin $::row(south) $net $sx $y
    }
    set gy [expr {$y + $w / 2.0 + [poly_gap $model]}]
    for {set finger 0} {$finger < $nf} {incr finger} {
        set gx [expr {$first + ($finger + 0.5) * $pitch}]
        via via1 $gx $gy x
        pin $::row(north) $g $gx $gy
        centred $gx [expr {2 * $y - $gy}] 0.36 0.26
        paint m1
    }
}

# A column of via1 cuts at a 0.5 um pitch along a strip that carries a strap's current.
proc strip_vias {x y w} {
    set count [expr {int(($w - 0.6) / 0.5) + 1}]
    set reach [expr {($count - 1) * 0.25}]
    for {set index 0} {$index < $count} {incr index} {
        via via1 $x [expr {$y - $reach + $index * 0.5}] y
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - $reach - 0.18}] [expr {$x + 0.13}] [expr {$y + $reach + 0.18}]
}

# Single-finger units of one device, named NAME_1 to NAME_count, as row entries.
proc units {name count model w l d g s} {
    set entries {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend entries [list ${name}_$index $model $w $l 1 $d $g $s]
    }
    return $entries
}

# ROWS
# A row is a list of {name model w l nf d g s} entries placed left to right from x0, above
# the cursor y0, with its drain and source channel below and its gate channel above.
# Nets named in straps get straps in the lower channel. Nets named in joined link two
# neighbouring strips on m2 at the row's own level and take no track. Taps run along the
# top of the row and join the body net's column on local interconnect, so the body needs
# no track. Returns the next free y.

set diff_gap 0.7

proc unique {items} {
    set seen {}
    foreach item $items {
        if {[lsearch -exact $seen $item] < 0} {lappend seen $item}
    }
    return $seen
}

proc row {name type body x0 y0 entries {straps {}} {joined {}}} {
    global row diff_gap columns track_pitch pins
    set row(south) ${name}_s
    set row(north) ${name}_n
    set row(straps) $straps
    set south {}
    set north {}
    set top 0
    foreach entry $entries {
        lassign $entry device model w l nf d g s
        lappend south $s $d
        lappend north $g
        set top [expr {max($top, $w / 2.0 + [poly_gap $model] + 0.3)}]
    }
    set tracked {}
    foreach net [unique $south] {
        if {[lsearch -exact $joined $net] < 0} {lappend tracked $net}
    }
    set south $tracked
    set north [unique $north]
    set margin [expr {$type eq "p" ? 1.6 : 0.6}]
    set slots [expr {[llength $south] + [llength $straps]}]
    set y [expr {$y0 + $slots * $track_pitch + $margin + $top}]
    channel_tracks $row(south) $south [expr {$y - $top - $margin}] -1 $straps

    set x $x0
    foreach entry $entries {
        lassign $entry device model w l nf d g s
        set reach [mos_width $model $w $l $nf]
        set x [expr {$x + $reach}]
        mos $device $model $w $l $nf $x $y $d $g $s
        set x [expr {$x + $reach + $diff_gap}]
    }
    set xend [expr {$x - $diff_gap}]
    set ::block_right [expr {max($::block_right, $xend)}]

    foreach net $joined {
        set xs [lmap point $pins($row(south),$net) {lindex $point 0}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        foreach key [array names pins $row(south),*] {
            foreach point $pins($key) {
                set px [lindex $point 0]
                if {$px > $x1 && $px < $x2} {
                    puts stderr "flareg_core.tcl: $key lies between the strips of $net in $name"
                    exit 1
                }
            }
        }
        rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.15}] [expr {$x2 + 0.13}] [expr {$y + 0.15}]
        unset pins($row(south),$net)
    }

    # The well gets a second tap below the row to keep every diffusion within 15 um of one.
    set tap_y [expr {$y + $top + 0.6}]
    set taps [list $tap_y]
    if {$type eq "p"} {
        lappend taps [expr {$y - $top - 0.6}]
        rect nwell [expr {$x0 - 0.6}] [expr {$y - $top - 1.2}] [expr {$xend + 0.6}] [expr {$tap_y + 0.6}]
        set contact nsc
        set implant nsd
    } else {
        set contact psc
        set implant psd
    }
    foreach ty $taps {
        rect $implant [expr {$x0 - 0.2}] [expr {$ty - 0.205}] [expr {$xend + 0.2}] [expr {$ty + 0.205}]
        rect $contact $x0 [expr {$ty - 0.085}] $xend [expr {$ty + 0.085}]
    }
    rect li [expr {$x0 - 0.6}] [expr {$tap_y - 0.085}] [expr {$xend + 0.08}] [expr {$tap_y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {[lindex $taps end] - 0.085}] [expr {$xend + 0.08}] [expr {[lindex $taps end] + 0.085}]
    tie $body [expr {$x0 - 0.45}] $tap_y

    set top_channel [channel_tracks $row(north) $north [expr {$tap_y + 0.8}] 1]
    drops $row(south)
    drops $row(north)
    return [expr {$top_channel + 0.4}]
}

# Resistors stand upright, {name model l top bottom}, with the top head on the channel
# above and the bottom head on the channel below. The kit's ring ties the substrate.

proc resistor_row {name x0 y0 entries} {
    global track_pitch
    set south {}
    set north {}
    set half 0
    foreach entry $entries {
        lassign $entry device model l top bottom
        lappend north $top
        lappend south $bottom
        set half [expr {max($half, $l / 2.0 + 2.8)}]
    }
    set south [unique $south]
    set north [unique $north]
    set y [expr {$y0 + [llength $south] * $track_pitch + 0.4 + $half}]
    channel_tracks ${name}_s $south [expr {$y - $half - 0.4}] -1
    channel_tracks ${name}_n $north [expr {$y + $half + 0.4}] 1
    set x $x0
    foreach entry $entries {
        lassign $entry device model l top bottom
        set x [expr {$x + 1.0}]
        place sky130_fd_pr__$model $device $x $y l $l
        set head [expr {$l / 2.0 + 0.9975}]
        via via1 $x [expr {$y + $head}] y
        via via1 $x [expr {$y - $head}] y
        pin ${name}_n $top $x [expr {$y + $head}]
        pin ${name}_s $bottom $x [expr {$y - $head}]
        set x [expr {$x + 1.4}]
    }
    set ::block_right [expr {max($::block_right, $x)}]
    drops ${name}_s
    drops ${name}_n
    return [expr {$y + $half + 0.4 + [llength $north] * $track_pitch + 0.4}]
}

# MIM ARRAYS
# Each column is one generated array of ny units, centred at (x, y). Top plates join on an
# m4 strap above the columns and bottom plates on straps below, one level for each bottom
# net, so that the straps never cross. Each strap drops to a track of the block on an m4
# riser left of the columns.

set mim_pitch_x 33.06
set mim_pitch_y 31.6

proc mim_columns {name x y top columns_spec} {
    global mim_pitch_x mim_pitch_y riser_ends links
    set rows 0
    foreach spec $columns_spec {set rows [expr {max($rows, [lindex $spec 1])}]}
    set ytop [expr {$y + $rows * $mim_pitch_y / 2.0}]
    set ybottom [expr {$y - $rows * $mim_pitch_y / 2.0}]
    set bottoms {}
    set index 0
    set column_x {}
    foreach spec $columns_spec {
        lassign $spec bottom ny
        set cx [expr {$x + $index * $mim_pitch_x}]
        set cy [expr {$ybottom + $ny * $mim_pitch_y / 2.0}]
        place sky130_fd_pr__cap_mim_m3_1 ${name}_$index $cx $cy w 30 l 30 nx 1 ny $ny
        if {[lsearch -exact $bottoms $bottom] < 0} {lappend bottoms $bottom}
        set level [expr {[lsearch -exact $bottoms $bottom] + 1}]
        set strap_y [expr {$ybottom - 1.6 * $level}]
        set strap($bottom) $strap_y
        rect m4 [expr {$cx + 15.41}] [expr {$strap_y - 0.5}] [expr {$cx + 15.93}] [expr {$cy - $ny * $mim_pitch_y / 2.0}]
        lappend right($bottom) [expr {$cx + 15.93}]
        set top_strap_x [expr {$cx - 0.73}]
        rect m4 [expr {$top_strap_x - 0.26}] [expr {$cy + $ny * $mim_pitch_y / 2.0}] [expr {$top_strap_x + 0.26}] [expr {$ytop + 2.1}]
        lappend column_x $top_strap_x
        incr index
    }

    set riser [expr {$x - 15.93 - 1.5}]
    rect m4 [expr {$riser - 0.5}] [expr {$ytop + 1.1}] [expr {[tcl::mathfunc::max {*}$column_x] + 0.26}] [expr {$ytop + 2.1}]
    lappend links($top) $riser
    set riser_ends($top,$riser) [expr {$ytop + 1.6}]
    set level 1
    foreach bottom $bottoms {
        set riser [expr {$x - 15.93 - 1.5 - 1.2 * $level}]
        rect m4 [expr {$riser - 0.5}] [expr {$strap($bottom) - 0.5}] [tcl::mathfunc::max {*}$right($bottom)] [expr {$strap($bottom) + 0.5}]
        lappend links($bottom) $riser
        set riser_ends($bottom,$riser) $strap($bottom)
        incr level
    }
    return [list $ybottom $ytop]
}

# Joins a piece of local interconnect at (x, y) to the body net's column on m1.
proc tie {net x y} {
    global columns
    via mcon $x $y x
    rect m1 $columns($net) [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    stack m1 m4 $columns($net) $y
}

# A tap ring in the substrate, inside edges at x1 y1 x2 y2, tied to VSS at its lower left.
proc guard_ring {x1 y1 x2 y2} {
    set a 0.17
    foreach {u1 v1 u2 v2} [list $x1 [expr {$y1 - $a}] $x2 $y1 \
                              $x1 $y2 $x2 [expr {$y2 + $a}] \
                              [expr {$x1 - $a}] [expr {$y1 - $a}] $x1 [expr {$y2 + $a}] \
                              $x2 [expr {$y1 - $a}] [expr {$x2 + $a}] [expr {$y2 + $a}]] {
        rect psd [expr {$u1 - 0.12}] [expr {$v1 - 0.12}] [expr {$u2 + 0.12}] [expr {$v2 + 0.12}]
        rect psc $u1 $v1 $u2 $v2
        if {$u2 - $u1 > $v2 - $v1} {
            rect li [expr {$u1 - 0.08}] $v1 [expr {$u2 + 0.08}] $v2
        } else {
            rect li $u1 [expr {$v1 - 0.08}] $u2 [expr {$v2 + 0.08}]
        }
    }
    tie VSS [expr {$x1 - $a / 2.0}] [expr {$y1 - $a / 2.0}]
}

# BLOCKS

proc block_end {ports ymin ymax} {
    global block out block_height
    set block_height($block) $ymax
    assign_links $ports
    draw_tracks
    draw_links $ports $ymin $ymax
}

# PORT COLUMNS
# Every block brings its ports to m4 columns at these x positions and runs them across its
# full height, so blocks stacked on one another share the columns. Links of a block's own
# start at x = columns(internal). VFB and the two VC columns are kept apart, because VC
# sees VFB's coupling multiplied by the amplifier's gain.

set column_width 0.8
set x 1.0
foreach net {VFB VSS VIN VOUT GATE VBN VBP EN ENB VREF VC_M1 VC_AMP DISCH TRACK HOLD HOLDB DOFF} {
    set columns($net) $x
    set x [expr {$x + 1.6}]
}
set columns(internal) 28.5

# FLOOR PLAN
# Devices fill a band from x = 38 to about 105 um and the MIM columns of every block stand
# in one grid to its right, first column centred at mim_x0. The slew block is at the
# bottom. The bias block sits in the lower part of the fvf block's band, below the fvf
# rows, and the amplifier's slot is above the fvf block, whose top row holds M1. The bias
# block's delay string stands right of the fvf rows and its capacitor in the fifth column
# of the grid, beside the Miller capacitor.

set devices_x0 38.0
set mim_x0 [expr {108.0 + 15.93}]
set fvf_rows_y0 73.8
set band_offset 1.0

# The logic input buffers stand in the bias block's band, their tracks from 0.4 to 4.4 um
# above buffer_floor. The bias block's port columns start above the tracks, so that the foot
# of the DISCH column is free for the raw pin.
set buffer_floor 4.8
set bias_port_floor [expr {$buffer_floor + 1.8 - $band_offset}]

foreach part {bias slew fvf amp} {
    set script [file join $root layout $part.tcl]
    if {[file exists $script]} {source $script}
}

# BAND CLASH CHECK
# The bias and fvf blocks overlap, so their tracks and links must keep the metal spacing.
foreach bias $drawn_wires(flareg_bias) {
    lassign $bias layer net x1 y1 x2 y2
    foreach fvf $drawn_wires(flareg_fvf) {
        lassign $fvf other_layer other_net u1 v1 u2 v2
        if {$layer ne $other_layer || $net eq $other_net} continue
        if {$x1 < $u2 + 0.3 && $u1 < $x2 + 0.3 &&
            $y1 + $band_offset < $v2 + 0.3 && $v1 < $y2 + $band_offset + 0.3} {
            puts stderr "flareg_core.tcl: bias $layer $net meets fvf $other_net at x $x1..$x2, fvf y [expr {$y1 + $band_offset}]"
            exit 1
        }
    }
}

if {$string_top + $band_offset > $block_height(flareg_fvf)} {
    puts stderr "flareg_core.tcl: the delay string ends at [expr {$string_top + $band_offset}], above the fvf block"
    exit 1
}

# CORE
set slew_height [expr {$block_height(flareg_slew) + 0.5}]
set amp_y [expr {$slew_height + $block_height(flareg_fvf) + 0.5}]

load flareg_core
foreach {cell instance x y} [list flareg_slew XSLEW 0 0 \
                                flareg_fvf XFVF 0 $slew_height \
                                flareg_bias XBIAS 0 [expr {$slew_height + $band_offset}]] {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}
if {[cellname list exists flareg_amp] ne "0"} {
    box values 0 0 0 0
    getcell flareg_amp child 0 0 parent 0um ${amp_y}um
    identify XAMP
}

# LOGIC INPUT BUFFERS
# Both buffers stand in the bias block's guard ring, right of its resistor row. Their pins
# meet m3 tracks that run left to the port columns. The EN and DISCH columns carry the
# buffered levels to every block, so the raw pins reach the buffers on their own: EN on m4
# up from the core's bottom edge at the VC_AMP column's x, which is free below the
# amplifier, and DISCH on the foot of its own column, where the whole IP joins it.
set buffer_y [expr {$slew_height + $buffer_floor}]
set buffer_x(EN) 55.0
set buffer_x(DISCH) [expr {$buffer_x(EN) + $inbuf_width}]
foreach net {EN DISCH} {
    box values 0 0 0 0
    getcell flareg_inbuf child 0 0 parent [snapped $buffer_x($net)]um [snapped $buffer_y]um
    identify XBUF$net
}

set raw_x(EN) $columns(VC_AMP)
set raw_x(DISCH) $columns(DISCH)
set raw_bottom(EN) 0
set raw_bottom(DISCH) $slew_height

# {net y left_x buffer_pins}, each as {buffer pin}
set buffer_tracks [list \
    [list EN_RAW [expr {$buffer_y + 0.4}] $raw_x(EN) {{EN IN}}] \
    [list DISCH_RAW [expr {$buffer_y + 1.2}] $raw_x(DISCH) {{DISCH IN}}] \
    [list DISCH_BUF [expr {$buffer_y + 2.0}] $columns(DISCH) {{DISCH OUT}}] \
    [list EN_BUF [expr {$buffer_y + 2.8}] $columns(EN) {{EN OUT}}] \
    [list VIN [expr {$buffer_y + 3.6}] $columns(VIN) {{EN VIN} {DISCH VIN}}] \
    [list VSS [expr {$buffer_y + 4.4}] $columns(VSS) {{EN VSS} {DISCH VSS}}]]
foreach entry $buffer_tracks {
    lassign $entry net y left_x buffer_pins
    set buffer_track($net) $y
    set xs [list $left_x]
    via via3 $left_x $y x
    foreach buffer_pin $buffer_pins {
        lassign $buffer_pin buffer name
        set x [expr {$buffer_x($buffer) + $inbuf_pin($name)}]
        via via2 $x $y
        lappend xs $x
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
}

foreach net {EN DISCH} {
    set hw [expr {$column_width / 2.0}]
    rect m4 [expr {$raw_x($net) - $hw}] $raw_bottom($net) [expr {$raw_x($net) + $hw}] [expr {$buffer_track(${net}_RAW) + 0.2}]
    label_net $net m4 $raw_x($net) [expr {$raw_bottom($net) + 1.0}]
}

# The columns run the full height of the core and into the first micrometre of the
# amplifier's slot, where its own columns start. VC_M1 starts at the fvf block and VC_AMP
# is only a stub below the amplifier, because every femtofarad on VC slows the release.
# The off-state nets start at the fvf block, and HOLDB and DOFF end with it. The DISCH
# column starts above the buffers, where it carries the buffered level.
set ports {VIN VSS VOUT VFB VREF GATE VC_AMP VC_M1}
set column_bottom(VC_AMP) [expr {$amp_y - 2.0}]
foreach net {VC_M1 TRACK HOLD HOLDB DOFF} {
    set column_bottom($net) $slew_height
}
set column_bottom(DISCH) [expr {$buffer_track(DISCH_BUF) - 0.2}]
foreach net {HOLDB DOFF} {
    set column_top($net) [expr {$amp_y - 0.5}]
}
foreach net [array names columns] {
    if {$net eq "internal"} continue
    set bottom 0
    set top [expr {$amp_y + 1.0}]
    if {[info exists column_bottom($net)]} {set bottom $column_bottom($net)}
    if {[info exists column_top($net)]} {set top $column_top($net)}
    set hw [expr {$column_width / 2.0}]
    rect m4 [expr {$columns($net) - $hw}] $bottom [expr {$columns($net) + $hw}] $top
    if {[lsearch -exact $ports $net] >= 0} {
        label_net $net m4 $columns($net) [expr {$amp_y - 1.0}]
    }
}

# Only one GDS is written in a session: Magic leaves the precision resistor marker (RPM)
# out of every cell that it writes a second time.
select top cell
gds write [file join $out flareg_core.gds]
quit -noprompt
