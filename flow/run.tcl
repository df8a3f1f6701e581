#!/usr/bin/env tclsh

namespace eval ctrl_flow {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable corners {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

proc ctrl_flow::fail {message} {
    return -code error -errorcode CTRL_FLOW $message
}

proc ctrl_flow::read_text {path} {
    if {![file readable $path]} {
        fail "the flow left no [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# REPORT READERS
# The detailed router writes one "violation type" entry for each violation of its last
# iteration, and its log must end on the same count.
proc ctrl_flow::violations {report log} {
    set count [regexp -all -line {^\s*violation type:} $report]
    if {$count == 0 && [string trim $report] ne ""} {
        fail "5_route_drc.rpt holds text but no violation entry"
    }
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.} $log]
    if {![llength $counts]} {
        fail "5_2_route.log gives no count of violations"
    }
    if {[lindex $counts end] != $count} {
        fail "5_2_route.log ends on [lindex $counts end] violations, 5_route_drc.rpt lists $count"
    }
    return $count
}

# A path group with no path gives an infinite slack, which is no figure.
proc ctrl_flow::slack {text corner check} {
    variable number
    if {![regexp -line "^corner $corner $check ($number)\$" $text - value]} {
        fail "no $check slack at the $corner corner"
    }
    if {abs($value) > 1e3} {
        fail "the $check slack at the $corner corner is $value, so no path was timed"
    }
    return $value
}

# The worst of the corners is the least slack.
proc ctrl_flow::worst {values} {
    if {![llength $values]} {
        fail "no slack to compare"
    }
    return [tcl::mathfunc::min {*}$values]
}

# FLOW AND TIMING
proc ctrl_flow::main {root} {
    variable corners

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            fail "$name is not set to a folder"
        }
    }
    foreach tool {make openroad yosys nproc} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set cell_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    dict for {corner file} $corners {
        if {![file readable [file join $cell_lib $file]]} {
            fail "cannot read [file join $cell_lib $file]"
        }
    }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build ctrl flow]
    }
    file delete -force $work
    set design [file join $work design]
    file mkdir $design
    foreach source {rtl/flareg_ctrl.sv flow/config.mk flow/constraint.sdc} {
        set path [file join $root $source]
        if {![file readable $path]} {
            fail "cannot read $source"
        }
        file copy $path $design
    }

    # Yosys's ABC hangs with a long TMPDIR.
    set cores [expr {min([exec nproc], 2)}]
    set ::env(TMPDIR) /tmp
    set log [file join $work flow.log]
    if {[catch {
        exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $design config.mk] WORK_HOME=$work \
            NUM_CORES=$cores route >& $log
    }]} {
        puts stderr [exec tail -n 40 $log]
        fail "the flow stopped before the end of detailed routing (log in $log)"
    }

    set results [file join $work results sky130hd flareg_ctrl base]
    set reports [file join $work reports sky130hd flareg_ctrl base]
    set logs [file join $work logs sky130hd flareg_ctrl base]
    if {![file exists [file join $results 5_route.odb]]} {
        fail "the flow left no 5_route.odb"
    }
    set count [violations [read_text [file join $reports 5_route_drc.rpt]] [read_text [file join $logs 5_2_route.log]]]

    # Each corner is timed in a session of its own, so that no latency mixes the two.
    set setup {}
    set hold {}
    dict for {corner file} $corners {
        set ::env(CTRL_CORNER) $corner
        set ::env(CTRL_LIBERTY) [file join $cell_lib $file]
        set ::env(CTRL_RESULTS) $results
        set ::env(CTRL_SDC) [file join $design constraint.sdc]
        set ::env(CTRL_PLATFORM) [file join $::env(FLOW_HOME) platforms sky130hd]
        set report [file join $work timing_$corner.log]
        if {[catch {exec openroad -no_init -exit [file join $root flow timing.tcl] >& $report}]} {
            puts stderr [exec tail -n 20 $report]
            fail "timing at the $corner corner failed (log in $report)"
        }
        set text [read_text $report]
        if {[regexp -line {^\[ERROR} $text]} {
            fail "timing at the $corner corner reports an error (log in $report)"
        }
        if {[regexp -line {^Warning: There (is|are) \d+ (unconstrained|unclocked)} $text]} {
            fail "timing at the $corner corner finds unconstrained or unclocked pins (log in $report)"
        }
        foreach check {setup hold} {
            set value [slack $text $corner $check]
            lappend $check $value
            puts "${corner}_${check}_slack_ns = [format %.3f $value]"
        }
    }

    puts "setup_slack_ns = [format %.3f [worst $setup]]"
    puts "hold_slack_ns = [format %.3f [worst $hold]]"
    puts "violations = $count"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ctrl_flow::main [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "ctrl_flow: $message"
        exit 1
    }
}
