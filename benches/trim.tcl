#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable target 1.2        ;# V at 1 mA
    variable reset_code 8
    variable lowest_code 0
    variable highest_code 15
    variable same_draw 1e-4    ;# relative spread of the divider fingerprint within a sample
}

# ERRORS AND NUMBERS

proc trim::fail {message} {
    return -code error -errorcode TRIM $message
}

# The project's own number reader, with this script's error code.
proc trim::number {text what} {
    if {[catch {measure::number $text $what} value]} {
        fail $value
    }
    return $value
}

proc trim::code {text what} {
    variable lowest_code
    variable highest_code
    if {![string is integer -strict $text] || $text < $lowest_code || $text > $highest_code} {
        fail "$what must be a code from $lowest_code to $highest_code, not \"$text\""
    }
    return [scan $text %d]
}

# CODE ARITHMETIC
# The tap for code k sits (16 - k) steps above the bottom string, so 1/VOUT falls in equal
# steps as the code rises. Two codes fix the line, and the line gives the code.

# The second code is the end of the range on the side of the target.
proc trim::second_code {vout} {
    variable target
    variable lowest_code
    variable highest_code
    set vout [number $vout "untrimmed VOUT"]
    if {$vout <= 0} {
        fail "untrimmed VOUT must be positive, not $vout"
    }
    return [expr {$vout < $target ? $highest_code : $lowest_code}]
}

# Fits 1/VOUT = a - b * code through two runs. Returns {a b}.
proc trim::line {code_1 vout_1 code_2 vout_2} {
    set code_1 [code $code_1 "first code"]
    set code_2 [code $code_2 "second code"]
    set vout_1 [number $vout_1 "VOUT at code $code_1"]
    set vout_2 [number $vout_2 "VOUT at code $code_2"]
    if {$code_1 == $code_2} {
        fail "the two runs are at the same code, $code_1"
    }
    if {$vout_1 <= 0 || $vout_2 <= 0} {
        fail "VOUT must be positive, not $vout_1 and $vout_2"
    }
    set slope [expr {(1.0 / $vout_1 - 1.0 / $vout_2) / ($code_2 - $code_1)}]
    # A higher code must give a higher output
    if {$slope <= 0} {
        fail [format "VOUT is %.6g V at code %d and %.6g V at code %d, so a higher code does not raise it" \
            $vout_1 $code_1 $vout_2 $code_2]
    }
    return [list [expr {1.0 / $vout_1 + $slope * $code_1}] $slope]
}

proc trim::predict {line code} {
    lassign $line offset slope
    return [expr {1.0 / ($offset - $slope * $code)}]
}

# The code whose predicted VOUT lies nearest the target, within the range.
proc trim::pick {code_1 vout_1 code_2 vout_2} {
    variable target
    variable lowest_code
    variable highest_code
    set line [line $code_1 $vout_1 $code_2 $vout_2]
    lassign $line offset slope
    set exact [expr {($offset - 1.0 / $target) / $slope}]
    set best {}
    foreach candidate [list [expr {int(floor($exact))}] [expr {int(ceil($exact))}]] {
        set candidate [expr {min(max($candidate, $lowest_code), $highest_code)}]
        set error [expr {abs([predict $line $candidate] - $target)}]
        if {$best eq {} || $error < [lindex $best 1]} {
            set best [list $candidate $error]
        }
    }
    return [lindex $best 0]
}

# Mean step in VOUT over the codes that were run, in mV.
proc trim::step_mv {code_1 vout_1 code_2 vout_2} {
    line $code_1 $vout_1 $code_2 $vout_2
    return [expr {1000.0 * abs($vout_2 - $vout_1) / abs($code_2 - $code_1)}]
}

# Every run of a sample must see the same mismatch draw.
proc trim::check_draw {fingerprints} {
    variable same_draw
    if {[llength $fingerprints] < 2} {
        fail "a draw check needs two runs or more, not [llength $fingerprints]"
    }
    set first [number [lindex $fingerprints 0] "fingerprint of run 1"]
    set run 1
    foreach text [lrange $fingerprints 1 end] {
        incr run
        set value [number $text "fingerprint of run $run"]
        if {abs($value - $first) > $same_draw * abs($first)} {
            fail [format "run %d drew other devices than run 1 (divider fingerprint %.10g against %.10g)" \
                $run $value $first]
        }
    }
}

# NGSPICE OUTPUT

# Values printed as "name = number". Each name must appear once at least; the last line counts.
proc trim::figures {text names} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line - name value] && $name in $names} {
            dict set result $name [number $value "printed $name"]
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "ngspice printed no value for $name"
        }
    }
    return $result
}

# Lines of a log that void a run.
proc trim::errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|Unable to open|no such vector|Undefined parameter} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# DECKS AND RUNS

# The analog top as in cells/flareg.spice, without its includes: the blocks come from the
# sign-off netlist.
proc trim::top_cell {root} {
    set lines {}
    foreach line [split [files::read [file join $root cells flareg.spice]] \n] {
        if {![string match -nocase .include* [string trim $line]]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {![regexp -nocase {\.subckt\s+flareg\s} $text]} {
        fail "cells/flareg.spice holds no subcircuit flareg"
    }
    return $text
}

# Every run of a sample uses this same deck but for the code in its control block, so the
# parser draws the same devices in the same order.
proc trim::deck {root header netlist code} {
    set supply [file join $root benches supply.inc]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @TOP@ [top_cell $root] @SUPPLY@ $supply @CODE@ $code] {* flareg output at 1 mA for the trim search
.include "@HEADER@"
.include "@NETLIST@"
@TOP@

* SUPPLY, REFERENCE AND ENABLE
.include "@SUPPLY@"
VENS ENS 0 {vdd}
REN ENS EN 1k

XDUT VIN 0 VOUT VREF EN DISCH TRIM0 TRIM1 TRIM2 TRIM3 flareg

* LOAD
CLOAD VOUT 0 200p
ILOAD VOUT 0 1m

* The fingerprint is a ratio of divider resistors alone, which no code or operating point moves.
.control
alterparam trim=@CODE@
reset
save v(vout) v(xdut.xdiv.b1) v(xdut.xdiv.b5) v(xdut.xdiv.t1) v(xdut.xdiv.t5)
tran 5n 4u
meas tran vout_v avg v(vout) from=3u to=4u
meas tran b1_v avg v(xdut.xdiv.b1) from=3u to=4u
meas tran b5_v avg v(xdut.xdiv.b5) from=3u to=4u
meas tran t1_v avg v(xdut.xdiv.t1) from=3u to=4u
meas tran t5_v avg v(xdut.xdiv.t5) from=3u to=4u
let fingerprint = (b1_v - b5_v) / (t1_v - t5_v)
print vout_v fingerprint
.endc
.end
}]
}

# Runs one code and returns {vout fingerprint}.
proc trim::simulate {root folder header netlist code name} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    files::write $deck [deck $root $header $netlist $code]
    set status [catch {exec stdbuf -oL ngspice -b $deck > $log 2>@1} message]
    set text [files::read $log]
    if {$status} {
        fail "ngspice failed at code $code ($message); see $log"
    }
    set found [errors $text]
    if {[llength $found]} {
        fail "ngspice failed at code $code: [lindex $found 0]; see $log"
    }
    set values [figures $text {vout_v fingerprint}]
    return [list [dict get $values vout_v] [dict get $values fingerprint]]
}

proc trim::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; signoff sets it for a command bench"
    }
    return $::env($name)
}

# SEARCH

proc trim::main {arguments} {
    variable target
    variable reset_code
    if {[llength $arguments]} {
        fail "usage: trim.tcl (no arguments; signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)"
    }
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set root [pwd]
    foreach path [list $header $netlist] {
        files::read $path
    }

    # Untrimmed output and one end of the range
    lassign [simulate $root $folder $header $netlist $reset_code untrimmed] untrimmed print_1
    set other [second_code $untrimmed]
    lassign [simulate $root $folder $header $netlist $other end] vout_end print_2
    set chosen [pick $reset_code $untrimmed $other $vout_end]

    # Confirmation
    lassign [simulate $root $folder $header $netlist $chosen confirm] trimmed print_3
    check_draw [list $print_1 $print_2 $print_3]

    return [dict create \
        residual_mv [expr {1000.0 * abs($trimmed - $target)}] \
        code $chosen \
        untrimmed_mv [expr {1000.0 * ($untrimmed - $target)}] \
        step_mv [step_mv $reset_code $untrimmed $other $vout_end]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $::argv} result details]} {
        puts stderr "Error: $result"
        if {[dict get $details -errorcode] ne "TRIM"} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
    dict for {name value} $result {
        puts "$name = [format %.6g $value]"
    }
}
