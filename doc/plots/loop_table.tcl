#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches measure.tcl]

namespace eval loop_table {}

# Gain in dB and phase in degrees at each frequency. The phase is unwrapped from
# the lowest frequency, as measure::margins does, so a loop that passes -180
# degrees goes on towards -270 instead of jumping to +90.
proc loop_table::bode {frequency loop} {
    set pi [expr {acos(-1)}]
    set rows {}
    set previous {}
    foreach f $frequency z $loop {
        lassign $z x y
        if {hypot($x, $y) == 0} {
            measure::fail "loop gain is zero at $f Hz"
        }
        set phase [expr {atan2($y, $x) * 180 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360)}]
        }
        set previous $phase
        lappend rows [list $f [expr {20 * log10(hypot($x, $y))}] $phase]
    }
    return $rows
}

# Two blocks for gnuplot's index: the margins as the sign-off rows take them,
# then the sweep. A gain margin with no phase crossing is written as NaN, which gnuplot
# reads as a missing value.
proc loop_table::text {path_voltage path_current} {
    lassign [measure::loop_gain $path_voltage $path_current] frequency loop
    set margins [measure::margins $frequency $loop]

    set names {fc_hz pm_deg gm_db t0_db}
    set text "# [join $names { }]\n"
    foreach name $names {
        if {[dict exists $margins $name]} {
            append text [format " %.6g" [dict get $margins $name]]
        } else {
            append text " NaN"
        }
    }
    append text "\n\n\n# frequency_hz gain_db phase_deg\n"
    foreach row [bode $frequency $loop] {
        append text [format "%.6e %.4f %.3f\n" {*}$row]
    }
    return $text
}

# A failed table removes the output, so that no stale table is plotted.
proc loop_table::write {path_voltage path_current output} {
    file delete -force $output
    set text [text $path_voltage $path_current]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: loop_table.tcl TIAN_V TIAN_I OUTPUT"
        exit 2
    }
    if {[catch {loop_table::write {*}$::argv} message details]} {
        puts stderr "Error: $message"
        if {[dict get $details -errorcode] ne "MEASURE"} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
