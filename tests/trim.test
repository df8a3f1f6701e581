package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches trim.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

# Output of a regulator whose 1/VOUT falls by slope for each code, through vout_8 at code 8.
proc synthetic {vout_8 slope code} {
    return [expr {1.0 / (1.0 / $vout_8 - $slope * ($code - 8))}]
}

set slope 3.3e-3   ;# about 4.75 mV a code at 1.2 V

# Runs the script as signoff does, with the given environment. Returns {exit stdout stderr}.
proc run_cli {environment args} {
    set saved [array get ::env]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset -nocomplain ::env($name)
    }
    array set ::env $environment
    set error_path [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2> $error_path} output details]
    array unset ::env
    array set ::env $saved
    if {$code} {
        set status [lindex [dict get $details -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $details -errorcode] 2] : -1}]
        set output [string map [list "child process exited abnormally" ""] $output]
    }
    set channel [open $error_path]
    set errors [read $channel]
    close $channel
    return [list $code [expr {[string trim $output] eq ""}] [string match "Error: *" $errors]]
}

# SECOND CODE

test second-1 {low output runs the highest code} -body {
    trim::second_code 1.19
} -result 15

test second-2 {high output runs the lowest code} -body {
    trim::second_code 1.21
} -result 0

test second-3 {garbled output} -body {
    trim::second_code 1.19V
} -returnCodes error -match glob -result {*must be a number*}

test second-4 {output that is not positive} -body {
    trim::second_code -1.2
} -returnCodes error -match glob -result {*must be positive*}

# CODE PICK
# With slope 3.3e-3 the exact codes are 10.12 from 1.19 V and 4.88 from 1.215 V.

test pick-1 {low output, code 8 first} -body {
    trim::pick 8 1.19 15 [synthetic 1.19 $slope 15]
} -result 10

test pick-2 {low output, code 15 first} -body {
    trim::pick 15 [synthetic 1.19 $slope 15] 8 1.19
} -result 10

test pick-3 {high output, code 8 first} -body {
    trim::pick 8 1.215 0 [synthetic 1.215 $slope 0]
} -result 5

test pick-4 {high output, code 0 first} -body {
    trim::pick 0 [synthetic 1.215 $slope 0] 8 1.215
} -result 5

test pick-5 {a step half as large needs twice the codes} -body {
    trim::pick 8 1.19 15 [synthetic 1.19 [expr {$slope / 2}] 15]
} -result 12

test pick-6 {already on target} -body {
    trim::pick 8 1.2 0 [synthetic 1.2 $slope 0]
} -result 8

test pick-7 {far below the range stops at the highest code} -body {
    trim::pick 8 1.15 15 [synthetic 1.15 $slope 15]
} -result 15

test pick-8 {far above the range stops at the lowest code} -body {
    trim::pick 8 1.25 0 [synthetic 1.25 $slope 0]
} -result 0

test pick-9 {nearer in volts, not in codes} -body {
    # exact code 9.5 in 1/VOUT: code 9 lies nearer in VOUT, because the step above is larger
    set vout_8 [expr {1.0 / (1.0 / 1.2 + 1.5 * $slope)}]
    trim::pick 8 $vout_8 15 [synthetic $vout_8 $slope 15]
} -result 9

test pick-10 {higher code with lower output} -body {
    trim::pick 8 1.19 15 1.15
} -returnCodes error -match glob -result {*higher code does not raise it*}

test pick-11 {two runs at one code} -body {
    trim::pick 8 1.19 8 1.19
} -returnCodes error -match glob -result {*same code*}

test pick-12 {code out of range} -body {
    trim::pick 8 1.19 16 1.25
} -returnCodes error -match glob -result {*code from 0 to 15*}

test pick-13 {code that is not an integer} -body {
    trim::pick 8 1.19 7.5 1.18
} -returnCodes error -match glob -result {*code from 0 to 15*}

test pick-14 {garbled output} -body {
    trim::pick 8 nan 15 1.23
} -returnCodes error -match glob -result {*must be a number*}

test pick-15 {missing output} -body {
    trim::pick 8 {} 15 1.23
} -returnCodes error -match glob -result {*must be a number*}

# STEP

test step-1 {mean step over seven codes} -body {
    format %.4f [trim::step_mv 8 1.19 15 1.225]
} -result 5.0000

test step-2 {same step in the other order} -body {
    format %.4f [trim::step_mv 15 1.225 8 1.19]
} -result 5.0000

test step-3 {step downwards} -body {
    format %.4f [trim::step_mv 8 1.21 0 1.17]
} -result 5.0000

# SAME DRAW

test draw-1 {equal fingerprints} -body {
    trim::check_draw {1.0012 1.0012 1.00120001}
} -result {}

test draw-2 {second run differs} -body {
    trim::check_draw {1.0012 1.0022 1.0012}
} -returnCodes error -match glob -result {*run 2 drew other devices*}

test draw-3 {third run differs} -body {
    trim::check_draw {1.0012 1.0012 0.9992}
} -returnCodes error -match glob -result {*run 3 drew other devices*}

test draw-4 {garbled fingerprint} -body {
    trim::check_draw {1.0012 x 1.0012}
} -returnCodes error -match glob -result {*must be a number*}

test draw-5 {a single run proves nothing} -body {
    trim::check_draw {1.0012}
} -returnCodes error -match glob -result {*two runs or more*}

# NGSPICE OUTPUT

test output-1 {printed values, the last line counts} -body {
    trim::figures "vout_v              =  1.197e+00 from=  3.0e-06 to=  4.0e-06\nvout_v = 1.1979310000e+00\nfingerprint = 1.0000039858e+00\n" {vout_v fingerprint}
} -result {vout_v 1.197931 fingerprint 1.0000039858}

test output-2 {missing value} -body {
    trim::figures "vout_v = 1.19\n" {vout_v fingerprint}
} -returnCodes error -match glob -result {*no value for fingerprint*}

test output-3 {garbled value} -body {
    trim::figures "vout_v = 1.19\nfingerprint = nan\n" {vout_v fingerprint}
} -returnCodes error -match glob -result {*must be a number*}

test output-4 {errors in a log} -body {
    llength [trim::errors "Circuit: x\nError: no such vector vout\ndoTask: Timestep too small\n"]
} -result 2

test output-5 {clean log} -body {
    trim::errors "Circuit: x\nNote: Starting dynamic gmin stepping\nvout_v = 1.19\n"
} -result {}

# DECKS

test deck-1 {decks of two codes differ in the code alone} -body {
    set deck_8 [split [trim::deck $root header.spice cells.spice 8] \n]
    set deck_13 [split [trim::deck $root header.spice cells.spice 13] \n]
    set differences {}
    foreach line_8 $deck_8 line_13 $deck_13 {
        if {$line_8 ne $line_13} {
            lappend differences $line_8 $line_13
        }
    }
    set differences
} -result {{alterparam trim=8} {alterparam trim=13}}

test deck-2 {the top cell keeps no include} -body {
    regexp -nocase {\.include\s+\S*flareg} [trim::top_cell $root]
} -result 0

test deck-3 {a top file without the cell} -body {
    file mkdir [file join $scratch fake cells]
    set channel [open [file join $scratch fake cells flareg.spice] w]
    puts $channel ".subckt flareg_other A B\n.ends"
    close $channel
    trim::top_cell [file join $scratch fake]
} -returnCodes error -match glob -result {*no subcircuit flareg*}

# COMMAND LINE

test cli-1 {no sign-off environment} -body {
    run_cli {}
} -result {1 1 1}

test cli-2 {header that does not exist} -body {
    run_cli [list SIGNOFF_HEADER [file join $scratch none.spice] SIGNOFF_NETLIST [file join $scratch none.spice] SIGNOFF_DIR $scratch]
} -result {1 1 1}

test cli-3 {unexpected argument} -body {
    run_cli [list SIGNOFF_HEADER x SIGNOFF_NETLIST x SIGNOFF_DIR $scratch] extra
} -result {1 1 1}

file delete -force $scratch
cleanupTests
