package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ctrl_power.tcl]
source [file join $root flow run.tcl]
source [file join $root benches ctrl_sim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ctrl_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a script in its own tclsh with some variables of the environment changed, and returns
# its exit status and everything it printed.
proc run_script {script {changes {}}} {
    set saved {}
    dict for {name value} $changes {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    dict for {name value} $changes {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return [list $status $output]
}

# POWER REPORT
set pd_section "MODE pd
gated clock 0.00000e+00 0.000 propagated
Group                    Internal    Switching      Leakage        Total
Clock                1.700000e-06 0.000000e+00 1.000000e-07 1.800000e-06 100.0%
Total                1.700000e-06 0.000000e+00 1.000000e-07 1.800000e-06 100.0%
"
set run_section "MODE run
gated clock 1.00000e+08 0.500 propagated
Total                3.000000e-05 5.000000e-06 1.000000e-06 3.600000e-05 100.0%
"

test power-1 {power-down and running totals in uA at 1.8 V} -body {
    set figures [ctrl_power::parse $pd_section$run_section {pd run}]
    list [format %.6f [ctrl_power::microamps [dict get $figures pd total]]] \
        [format %.6f [ctrl_power::microamps [dict get $figures run total]]] \
        [dict get $figures pd activity] [dict get $figures run activity]
} -result {1.000000 20.000000 0.00000e+00 1.00000e+08}

test power-2 {sections in the other order keep their modes} -body {
    set figures [ctrl_power::parse $run_section$pd_section {pd run}]
    list [dict get $figures pd total] [dict get $figures run total]
} -result {1.800000e-06 3.600000e-05}

test power-3 {a mode with no section fails} -body {
    ctrl_power::parse $pd_section {pd run}
} -returnCodes error -result {no report for mode run}

test power-4 {a section with no Total line fails} -body {
    ctrl_power::parse [string map {Total Totl} $pd_section]$run_section {pd run}
} -returnCodes error -result {no single Total line for mode pd}

test power-5 {a garbled Total line fails} -body {
    ctrl_power::parse [string map {"1.800000e-06 100.0%" "1.8e-06x 100.0%"} $pd_section]$run_section {pd run}
} -returnCodes error -result {no single Total line for mode pd}

test power-6 {a section with two Total lines fails} -body {
    ctrl_power::parse $pd_section[lindex [split $pd_section \n] end-1]\n$run_section {pd run}
} -returnCodes error -result {no single Total line for mode pd}

test power-7 {a missing gated clock activity fails} -body {
    ctrl_power::parse [string map {"gated clock" "gated"} $pd_section]$run_section {pd run}
} -returnCodes error -result {no single gated clock activity for mode pd}

test power-8 {a missing Liberty stops the script} -body {
    lassign [run_script [file join $root benches ctrl_power.tcl] {PDK_ROOT /nokit}] status output
    list $status [string match "*cannot read /nokit/*" $output]
} -result {1 1}

# ROUTING VIOLATIONS
set two_violations "violation type: Short
    srcs: net12 net13
    bbox = ( 10.1, 12.2 ) - ( 10.3, 12.4 ) on Layer met1
violation type: Metal Spacing
    srcs: net4 PIN/VPWR
    bbox = ( 20.1, 22.2 ) - ( 20.3, 22.4 ) on Layer met2
"

test violations-1 {entries counted and matched with the log} -body {
    ctrl_flow::violations $two_violations "Number of violations = 7.\nNumber of violations = 2.\n"
} -result 2

test violations-2 {an empty report and a clean log give zero} -body {
    ctrl_flow::violations "" "Number of violations = 3.\nNumber of violations = 0.\n"
} -result 0

test violations-3 {a log that ends on another count fails} -body {
    ctrl_flow::violations $two_violations "Number of violations = 2.\nNumber of violations = 0.\n"
} -returnCodes error -result {5_2_route.log ends on 0 violations, 5_route_drc.rpt lists 2}

test violations-4 {a log with no count fails} -body {
    ctrl_flow::violations "" "Complete detail routing.\n"
} -returnCodes error -result {5_2_route.log gives no count of violations}

test violations-5 {a report with text but no entry fails} -body {
    ctrl_flow::violations "garbled\n" "Number of violations = 0.\n"
} -returnCodes error -result {5_route_drc.rpt holds text but no violation entry}

# SLACK
set timing "corner slow setup 3.1436480974829135\ncorner slow hold 0.628\ncorner fast hold -0.05\ncorner fast setup 1e+30\n"

test slack-1 {slack read for its corner and check} -body {
    list [ctrl_flow::slack $timing slow setup] [ctrl_flow::slack $timing slow hold] [ctrl_flow::slack $timing fast hold]
} -result {3.1436480974829135 0.628 -0.05}

test slack-2 {an infinite slack fails} -body {
    ctrl_flow::slack $timing fast setup
} -returnCodes error -result {the setup slack at the fast corner is 1e+30, so no path was timed}

test slack-3 {a missing slack fails} -body {
    ctrl_flow::slack "corner slow setup\n" slow setup
} -returnCodes error -result {no setup slack at the slow corner}

test slack-4 {the worst is the least, in either order} -body {
    list [ctrl_flow::worst {0.628 -0.05}] [ctrl_flow::worst {-0.05 0.628}]
} -result {-0.05 -0.05}

test flow-1 {a missing flow stops the script} -body {
    lassign [run_script [file join $root flow run.tcl] [list FLOW_HOME [file join $scratch nokit]]] status output
    list $status [string match "*FLOW_HOME is not set to a folder*" $output]
} -result {1 1}

# TESTBENCH FIGURES
set check_output "PASS  reset values\ncases = 72\nchecks = 5\nfailures = 1\nbench.sv:9: \$finish called at 100 (1ps)\n"

test relabel-1 {failures and checks get the prefix, other figures keep their names} -body {
    lassign [ctrl_sim::relabel ctrl_check_tb check $check_output] lines figures
    list $figures [regexp -all -line {^(check_)?(checks|failures) = } $lines] [regexp -all -line {^check_} $lines]
} -result {{cases 72 check_checks 5 check_failures 1} 2 2}

test relabel-2 {a figure printed twice fails} -body {
    ctrl_sim::relabel ctrl_check_tb check "failures = 0\n$check_output"
} -returnCodes error -result {ctrl_check_tb printed failures twice}

test relabel-3 {a garbled count fails} -body {
    ctrl_sim::relabel ctrl_check_tb check [string map {"failures = 1" "failures = 1x"} $check_output]
} -returnCodes error -result {ctrl_check_tb printed a figure that is not a count: failures = 1x}

test relabel-4 {failures without checks fail} -body {
    ctrl_sim::relabel ctrl_check_tb check [string map {"checks = 5\n" ""} $check_output]
} -returnCodes error -result {ctrl_check_tb printed failures and checks apart}

test relabel-5 {no check run fails} -body {
    ctrl_sim::relabel ctrl_check_tb check [string map {"checks = 5" "checks = 0"} $check_output]
} -returnCodes error -result {ctrl_check_tb ran no check}

test relabel-6 {an output without \$finish fails} -body {
    ctrl_sim::relabel ctrl_check_tb check [string map {"\$finish" "\$stop"} $check_output]
} -returnCodes error -result {ctrl_check_tb did not reach $finish}

test relabel-7 {an output with no figure fails} -body {
    ctrl_sim::relabel ctrl_check_tb check "PASS  reset values\nbench.sv:9: \$finish called at 100 (1ps)\n"
} -returnCodes error -result {ctrl_check_tb printed no figure}

set reset_figures {unknown_outputs 0 cases 72}
set check_figures {check_checks 31 check_failures 1}
set model_figures {model_checks 42 model_failures 3}

test total-1 {sums over the testbenches that count, in either order} -body {
    list [ctrl_sim::total [list ctrl_reset_tb reset $reset_figures ctrl_check_tb check $check_figures ctrl_model_tb model $model_figures]] \
        [ctrl_sim::total [list ctrl_model_tb model $model_figures ctrl_check_tb check $check_figures ctrl_reset_tb reset $reset_figures]]
} -result [list "failures = 4\nchecks = 73" "failures = 4\nchecks = 73"]

test total-2 {a figure from two testbenches fails} -body {
    ctrl_sim::total [list ctrl_reset_tb reset $reset_figures ctrl_model_tb model [concat $model_figures cases 3]]
} -returnCodes error -result {cases is printed by both ctrl_reset_tb and ctrl_model_tb}

test total-3 {no failures at all fails} -body {
    ctrl_sim::total [list ctrl_reset_tb reset $reset_figures]
} -returnCodes error -result {no testbench printed failures}

# TESTBENCH RUNNER
# The runner is copied with the sources into a scratch tree, where they can be broken. The
# testbench around the model takes half a minute, so a stub stands in for it here.
proc runner_tree {name {model_failures 0}} {
    set tree [file join $::scratch $name]
    foreach source {benches/ctrl_sim.tcl benches/ctrl_reset_tb.sv benches/ctrl_check_tb.sv rtl/flareg_ctrl.sv model/flareg_model.sv} {
        file mkdir [file join $tree [file dirname $source]]
        file copy -force [file join $::root $source] [file join $tree $source]
    }
    write_file [file join $tree benches ctrl_model_tb.sv] [model_stub "checks = 3" "failures = $model_failures"]
    return $tree
}

proc model_stub {args} {
    set lines [lmap line $args {string cat "    \$display(\"" $line "\");"}]
    return "module ctrl_model_tb;\ninitial begin\n[join $lines \n]\n    \$finish;\nend\nendmodule\n"
}

proc run_runner {tree} {
    run_script [file join $tree benches ctrl_sim.tcl] [list SIGNOFF_DIR [file join $tree out]]
}

test runner-1 {a clean tree prints each testbench's figures and one sum} -body {
    lassign [run_runner [runner_tree clean]] status output
    list $status [regexp -all -line {^unknown_outputs = 0$} $output] [regexp -all -line {^failures = } $output] \
        [regexp -all -line {^failures = 0$} $output] [regexp -all -line {^check_failures = 0$} $output] \
        [regexp -all -line {^model_failures = 0$} $output]
} -result {0 1 1 1 1 1}

test runner-2 {RTL that does not compile stops the runner} -body {
    set tree [runner_tree broken]
    write_file [file join $tree rtl flareg_ctrl.sv] "module flareg_ctrl (input clk\n"
    lassign [run_runner $tree] status output
    list $status [string match "*does not compile*" $output]
} -result {1 1}

test runner-3 {a missing testbench stops the runner} -body {
    set tree [runner_tree missing]
    file delete [file join $tree benches ctrl_check_tb.sv]
    lassign [run_runner $tree] status output
    list $status [string match "*cannot read benches/ctrl_check_tb.sv*" $output]
} -result {1 1}

test runner-4 {a testbench that stops without its figures stops the runner} -body {
    set tree [runner_tree silent]
    write_file [file join $tree benches ctrl_check_tb.sv] "module ctrl_check_tb;\ninitial \$finish;\nendmodule\n"
    lassign [run_runner $tree] status output
    list $status [string match "*ctrl_check_tb printed no figure*" $output]
} -result {1 1}

test runner-5 {failures around the model add to the sum under their own name} -body {
    lassign [run_runner [runner_tree failing 2]] status output
    list $status [regexp -all -line {^failures = } $output] [regexp -all -line {^failures = 2$} $output] \
        [regexp -all -line {^model_failures = 2$} $output] [regexp -all -line {^check_failures = 0$} $output]
} -result {0 1 1 1 1}

test runner-6 {a testbench around the model that does not compile stops the runner} -body {
    set tree [runner_tree model_broken]
    write_file [file join $tree benches ctrl_model_tb.sv] "module ctrl_model_tb;\ninitial begin\n"
    lassign [run_runner $tree] status output
    list $status [string match "*ctrl_model_tb does not compile*" $output]
} -result {1 1}

test runner-7 {a testbench around the model that never calls \$finish stops the runner} -body {
    set tree [runner_tree model_unfinished]
    write_file [file join $tree benches ctrl_model_tb.sv] \
        [string map {"\$finish;" ""} [model_stub "checks = 3" "failures = 0"]]
    lassign [run_runner $tree] status output
    list $status [string match "*ctrl_model_tb did not reach \$finish*" $output]
} -result {1 1}

test runner-8 {a testbench around the model without its failures stops the runner} -body {
    set tree [runner_tree model_silent]
    write_file [file join $tree benches ctrl_model_tb.sv] [model_stub "checks = 3"]
    lassign [run_runner $tree] status output
    list $status [string match "*ctrl_model_tb printed failures and checks apart*" $output]
} -result {1 1}

# PLANTED FAULTS
# Each patch of tests/faults is applied to a copy of the sources, as signoff plants it.
proc faulty_tree {name patch} {
    set tree [runner_tree $name]
    exec patch -p1 -s -d $tree -i [file join $::root tests faults $patch]
    return $tree
}

test fault-1 {a count kept across a PD pulse is caught by the pulse inside the count} -body {
    lassign [run_runner [faulty_tree count_reset_only ctrl_count_reset_only.patch]] status output
    regexp -line {^check_failures = (\d+)$} $output - failures
    list $status [expr {$failures > 0}] [regexp -line {^FAIL .*PD pulse inside the count: READY low} $output] \
        [regexp -all -line {^unknown_outputs = 0$} $output]
} -result {0 1 1 1}

test fault-2 {a synchronous clear leaves READY high in PD and unknown after a reset} -body {
    lassign [run_runner [faulty_tree sync_clear ctrl_ready_sync_clear.patch]] status output
    regexp -line {^check_failures = (\d+)$} $output - failures
    regexp -line {^unknown_outputs = (\d+)$} $output - unknown
    list $status [expr {$failures > 0}] [expr {$unknown > 0}]
} -result {0 1 1}

file delete -force $scratch
cleanupTests
