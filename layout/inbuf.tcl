# Draws the cell flareg_inbuf in the running session. The script that sources it loads its
# own cell afterwards and places the buffer with getcell.
source [file join [file dirname [info script]] draw.tcl]

# OUTLINE AND PINS
# Every pin but OUTB is an m2 strip across the full height, which a parent reaches with a
# via2 from an m3 track at any height. OUTB stays on m1 inside the cell. The well spans the
# full width, so that buffers placed side by side share one well.
set inbuf_width 4.6
set inbuf_height 6.1
set inbuf_stages {1.6 3.9}
lassign $inbuf_stages first second
array set inbuf_pin [list VSS [expr {$first - 1.145}] VIN [expr {$first - 0.645}] IN $first \
    OUT [expr {$second + 0.22}]]

# Places a single-finger device by its channel centre. The generator centres the cell on
# its bounding box, which the one gate contact moves off the channel.
proc inbuf_device {name model w l x y side} {
    if {[string match *pfet* $model]} {set shift 0.18} else {set shift 0.155}
    if {$side eq "top"} {
        place sky130_fd_pr__$model $name $x [expr {$y + $shift}] w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        place sky130_fd_pr__$model $name $x [expr {$y - $shift}] w $w l $l nf 1 guard 0 topc 0 botc 1
    }
}

proc inbuf_draw {} {
    global inbuf_width inbuf_height inbuf_stages inbuf_pin
    lassign $inbuf_stages a b
    set row_n 1.5
    set row_p 4.0
    set tap_p 0.3
    set tap_n 5.6
    load flareg_inbuf

    # DEVICES
    # The input stage's gate contacts face away from the output stage's, so that its drains
    # can run towards each other on m1 and meet the OUTB line between the rows.
    inbuf_device XMN1 nfet_01v8 0.42 2 $a $row_n bottom
    inbuf_device XMP1 pfet_01v8_hvt 0.84 1 $a $row_p top
    inbuf_device XMN2 nfet_01v8 1 0.15 $b $row_n top
    inbuf_device XMP2 pfet_01v8 2 0.15 $b $row_p bottom
    set gate_n [expr {$row_n + 0.5 + 0.275}]
    set gate_p [expr {$row_p - 1.0 - 0.32}]
    set in_n [expr {$row_n - 0.21 - 0.275}]
    set in_p [expr {$row_p + 0.42 + 0.32}]

    # The output stage's two gate contacts are closer than the poly spacing, so they are merged.
    rect poly [expr {$b - 0.165}] $gate_n [expr {$b + 0.165}] $gate_p
    rect m1 [expr {$b - 0.145}] [expr {$gate_n - 0.115}] [expr {$b + 0.145}] [expr {$gate_p + 0.115}]

    # OUTB
    set outb_y [expr {($gate_n + $gate_p) / 2.0}]
    rect m1 [expr {$a + 1.03}] [expr {$row_n + 0.21}] [expr {$a + 1.26}] [expr {$outb_y + 0.115}]
    rect m1 [expr {$a + 0.53}] [expr {$outb_y - 0.115}] [expr {$a + 0.76}] [expr {$row_p - 0.42}]
    rect m1 [expr {$a + 0.53}] [expr {$outb_y - 0.115}] $b [expr {$outb_y + 0.115}]
    box values [snapped [expr {$a + 2.0}]]um [snapped $outb_y]um [snapped [expr {$a + 2.0}]]um [snapped $outb_y]um
    label OUTB c m1
    port make

    # TAPS
    # Substrate taps along the bottom edge for VSS, well taps along the top edge for VIN.
    rect nwell 0 2.6 $inbuf_width 6.0
    foreach {y implant contact} [list $tap_p psd psc $tap_n nsd nsc] {
        rect $implant 0.4 [expr {$y - 0.205}] [expr {$inbuf_width - 0.4}] [expr {$y + 0.205}]
        rect $contact 0.52 [expr {$y - 0.085}] [expr {$inbuf_width - 0.52}] [expr {$y + 0.085}]
        rect li 0.44 [expr {$y - 0.085}] [expr {$inbuf_width - 0.44}] [expr {$y + 0.085}]
    }

    # SOURCES
    # The output stage's sources reach their taps on m1. The input stage's sources and the
    # taps meet on the VSS and VIN pin strips.
    set source [expr {$b - 0.22}]
    rect m1 [expr {$source - 0.115}] [expr {$tap_p - 0.115}] [expr {$source + 0.115}] [expr {$row_n - 0.5}]
    via mcon $source $tap_p
    rect m1 [expr {$source - 0.115}] [expr {$row_p + 1.0}] [expr {$source + 0.115}] [expr {$tap_n + 0.115}]
    via mcon $source $tap_n
    foreach {net tap row} [list VSS $tap_p $row_n VIN $tap_n $row_p] {
        via mcon $inbuf_pin($net) $tap
        via via1 $inbuf_pin($net) $tap
        via via1 $inbuf_pin($net) $row
    }

    # INPUT AND OUTPUT
    via via1 $a $in_n x
    via via1 $a $in_p x
    via via1 $inbuf_pin(OUT) $row_n
    via via1 $inbuf_pin(OUT) $row_p

    # PIN STRIPS
    foreach net {VSS VIN IN OUT} {
        set x $inbuf_pin($net)
        rect m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $inbuf_height
        label_net $net m2 $x [expr {$inbuf_height / 2.0}]
    }
}

inbuf_draw
