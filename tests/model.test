package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fitlib.tcl]
source [file join $root model spice.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# LEAST SQUARES

test line-known {a line through exact points comes back} -body {
    lassign [fit::line {0 1 2 3} {1.0 3.0 5.0 7.0}] slope intercept
    list [near $slope 2.0 1e-9] [near $intercept 1.0 1e-9]
} -result {1 1}

test line-falling {a falling line keeps its sign} -body {
    lassign [fit::line {0 1 2 3} {7.0 5.0 3.0 1.0}] slope intercept
    list [near $slope -2.0 1e-9] [near $intercept 7.0 1e-9]
} -result {1 1}

test solve-three {a 3 by 3 system} -body {
    lmap value [fit::solve {{2 1 0} {1 3 1} {0 1 4}} {3 5 5}] {format %.6f $value}
} -result {1.000000 1.000000 1.000000}

test solve-singular {a singular system fails} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {singular system}

test line-short {two points are too few} -body {
    fit::line {0 1} {1 2}
} -returnCodes error -match glob -result {*at least 3 needed}

test line-garbled {a word among the numbers fails} -body {
    fit::line {0 1 2} {1 two 3}
} -returnCodes error -match glob -result {*"two" is not a number}

test line-lengths {unequal lists fail} -body {
    fit::line {0 1 2 3} {1 2 3}
} -returnCodes error -match glob -result {*4 x values against 3 y values}

# EKV FIT

proc ekv_points {scale vt slope {body 0.0} {offset 0.0} {low 0.3} {high 1.2}} {
    set vs {}
    set is {}
    for {set k 0} {$k <= 60} {incr k} {
        set v [expr {$low + ($high - $low) * $k / 60.0}]
        lappend vs $v
        lappend is [expr {[fit::ekv [expr {$v - $vt - $slope * $body}] $scale $slope] + $offset}]
    }
    return [list $vs $is]
}

test ekv-known {an EKV curve comes back within a few percent} -body {
    lassign [ekv_points 2e-4 0.55 1.3] vs is
    set result [fit::ekv_fit $vs $is]
    list [near [dict get $result scale] 2e-4 0.05] [near [dict get $result vt] 0.55 0.02] \
        [near [dict get $result n] 1.3 0.03]
} -result {1 1 1}

test ekv-double {a curve of twice the current gives twice the scale} -body {
    lassign [ekv_points 2e-4 0.55 1.3] vs is
    set doubled [lmap i $is {expr {2.0 * $i}}]
    set ratio [expr {[dict get [fit::ekv_fit $vs $doubled] scale] / [dict get [fit::ekv_fit $vs $is] scale]}]
    near $ratio 2.0 0.05
} -result 1

test ekv-offset {an offset and the body term come back} -body {
    set vs {}
    set us {}
    set is {}
    foreach u {0.1 0.25} {
        lassign [ekv_points 1.4e-4 0.58 1.2 $u -1e-5 0.5 1.2] v i
        lappend vs {*}$v
        lappend is {*}$i
        lappend us {*}[lrepeat [llength $v] $u]
    }
    set result [fit::ekv_fit $vs $is -body $us -offset 1 -floor 5e-6]
    list [near [dict get $result offset] -1e-5 0.05] [near [dict get $result vt] 0.58 0.02] \
        [near [dict get $result n] 1.2 0.03]
} -result {1 1 1}

test ekv-garbled {a garbled current fails} -body {
    fit::ekv_fit {0.1 0.2 0.3 0.4} {1e-6 2e-6 nan? 4e-6}
} -returnCodes error -match glob -result {*is not a number}

# WAVEFORMS

test crossing-rise {63 percent of a first-order rise is one time constant} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {$t < 100e-9 ? 0.0 : 1.0 - exp(-($t - 100e-9) / 200e-9)}]
    }
    near [expr {[fit::crossing_time $times $values 100e-9 0.632] - 100e-9}] 200e-9 0.01
} -result 1

test crossing-fall {a falling step is timed as well} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {$t < 100e-9 ? 1.0 : exp(-($t - 100e-9) / 50e-9)}]
    }
    near [expr {[fit::crossing_time $times $values 100e-9 0.632] - 100e-9}] 50e-9 0.02
} -result 1

test crossing-never {a flat waveform has no crossing} -body {
    fit::crossing_time {0 1 2 3} {1.0 1.0 1.0 1.0} 0 0.5
} -returnCodes error -match glob -result {*never covers*}

test steepest-rise {the steepest rise of a ramp is its slope} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 1e-9}]
        lappend values [expr {$k < 50 ? 0.0 : 0.02 * ($k - 50)}]
    }
    list [near [fit::steepest $times $values 0 100e-9 1 5e-9] 2e7 0.01] \
        [expr {[fit::steepest $times $values 0 100e-9 -1 5e-9] <= 0}]
} -result {1 1}

test lowest-order {the least of unequal values is found in both orders} -body {
    list [fit::lowest {0.30 0.12 0.25}] [fit::lowest {0.25 0.12 0.30}] [fit::lowest {0.12 0.30}] [fit::lowest {0.30 0.12}]
} -result {1 1 0 1}

test lowest-empty {an empty list fails} -body {
    fit::lowest {}
} -returnCodes error -result {lowest of nothing}

test ekv-drain {the reverse term carries a device into the linear region} -body {
    set vs {}
    set ds {}
    set is {}
    foreach d {0.6 0.8} {
        for {set k 0} {$k <= 40} {incr k} {
            set v [expr {0.5 + 0.7 * $k / 40.0}]
            lappend vs $v
            lappend ds $d
            lappend is [expr {[fit::ekv [expr {$v - 0.75}] 3e-3 2.1] - [fit::ekv [expr {$v - 0.75 - 2.1 * $d}] 3e-3 2.1]}]
        }
    }
    set result [fit::ekv_fit $vs $is -drain $ds -floor 1e-5 -vt {0.2 1.0} -n {1.0 2.5}]
    list [near [dict get $result scale] 3e-3 0.05] [near [dict get $result vt] 0.75 0.02] \
        [near [dict get $result n] 2.1 0.03]
} -result {1 1 1}

test window-empty {a window with no points fails} -body {
    fit::window [dict create time {0 1 2} v(x) {1 2 3}] v(x) 5 6
} -returnCodes error -match glob -result {no points of v(x)*}

# NETLISTS

test probe-core {the probe core brings the slew nets out as ports} -body {
    set cells ".subckt flareg_core VIN VSS VOUT\nX1 GATE xslew_g1 xslew_s VSS nfet\nX2 xslew_p xslew_p VIN VIN pfet\n.ends\n"
    lindex [split [spice::probe_core $cells] \n] 0
} -result {.subckt flareg_core_probe VIN VSS VOUT xslew_s xslew_p xslew_g1}

test probe-schematic {a core without the extracted net names fails} -body {
    spice::probe_core ".subckt flareg_core VIN VSS VOUT\nXSLEW VIN VSS VOUT flareg_slew\n.ends\n"
} -returnCodes error -match glob -result {net xslew_s is not in flareg_core*}

test probe-missing {a netlist without the core fails} -body {
    spice::probe_core ".subckt other A B\n.ends\n"
} -returnCodes error -match glob -result {subcircuit flareg_core not found}

test bench-deck {a bench deck takes the configured netlist in place of its cells} -setup {
    set folder [file join $::root build tests decks]
    file mkdir $folder
    set deck [file join $folder brownout.sp]
    set channel [open $deck w]
    puts $channel "* title line\n.include ../cells/flareg.spice\n.include supply.inc\nXDUT VIN 0 flareg\n.end"
    close $channel
} -body {
    set setup [dict create dir /run header /run/header.spice netlist /run/cells.spice]
    split [string trimright [spice::bench_deck $setup $deck] \n] \n
} -cleanup {
    file delete -force $folder
} -result [list {* title line} {.include /run/header.spice} {.include /run/cells.spice} \
    {.include /run/top.spice} ".include [file join $root build tests decks supply.inc]" \
    {XDUT VIN 0 flareg} {.end}]

# FITTED PARAMETERS
# make model writes one file a corner. Each must set every fitted parameter of the model and
# nothing else; the step, the supply feed, the load capacitor and the disable time are the user's.

proc model_parameters {} {
    set channel [open [file join $::root model flareg_model.sv]]
    set text [read $channel]
    close $channel
    set start [string first "module flareg_model #(" $text]
    set end [string first ") (" $text $start]
    return [regexp -all -inline {parameter real (\w+)} [string range $text $start $end]]
}

proc params_file {corner} {
    set channel [open [file join $::root model params $corner.svh]]
    set text [read $channel]
    close $channel
    return $text
}

set corners {}
set previous {}
set channel [open [file join $root signoff flareg.limits.toml]]
foreach line [split [read $channel] \n] {
    if {[regexp {^name = "(\w+)"} $line -> name] && $previous eq {[[corner]]}} {
        lappend corners $name
    }
    set previous $line
}
close $channel

test params-corners {the limits name five corners} -body {
    llength $corners
} -result 5

foreach corner $corners {
    test params-$corner "the fit at $corner sets every fitted parameter" -body {
        set text [params_file $corner]
        set names [lsort [regexp -all -inline {\.[A-Z_0-9]+\(} $text]]
        set expected {}
        foreach {- name} [model_parameters] {
            if {$name ni {STEP R_SUPPLY C_LOAD DISABLE_TAU}} {
                lappend expected ".${name}("
            }
        }
        list [string match "// Generated by model/fit.tcl *" [lindex [split $text \n] 0]] \
            [regexp {`define FLAREG_MODEL_PARAMS} $text] [expr {$names eq [lsort $expected]}]
    } -result {1 1 1}
}

# MODEL CASES
# The model's own testbench on the committed fit at tt, each case a run, as the model bench runs
# it on a fresh fit at every corner. Together they take about a minute.

file mkdir [file join $root build tests]
set program [file join $root build tests model_cases.vvp]
set compiled [expr {![catch {exec iverilog -g2012 -Wno-timescale -o $program \
    [file join $root model params tt.svh] [file join $root model flareg_model.sv] \
    [file join $root model flareg_model_tb.sv] 2>@1} compile_output]}]

proc model_case {name} {
    if {!$::compiled} {
        error "the model's testbench does not compile: $::compile_output"
    }
    set output [exec vvp -n $::program +case=$name 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {checks failures nonfinite_outputs} {
        if {![dict exists $figures $key]} {
            error "case $name printed no $key:\n$output"
        }
    }
    if {[dict get $figures failures] || [dict get $figures nonfinite_outputs]} {
        puts $output
    }
    return $figures
}

foreach name {low_supply discharge hold unknown} {
    test case-$name "the model's $name case passes" -body {
        set figures [model_case $name]
        list [expr {[dict get $figures checks] > 0}] [dict get $figures failures] [dict get $figures nonfinite_outputs]
    } -result {1 0 0}
}

test case-brownout {the brown-out stays finite and returns to its settled output} -body {
    set ::brownout [model_case brownout]
    list [dict get $::brownout failures] [dict get $::brownout nonfinite_outputs]
} -result {0 0}

test case-ramp {a supply ramp with EN high stays finite and ends where a plain start does} -body {
    set figures [model_case ramp]
    list [dict get $figures failures] [dict get $figures nonfinite_outputs] \
        [expr {abs([dict get $figures ramp_vout_v] - [dict get $::brownout settled_vout_v]) <= 0.03}]
} -result {0 0 1}

cleanupTests
