#!/usr/bin/env tclsh

namespace eval ctrl_sim {
    # Each entry names a top module, the prefix of its own failures and checks, and its sources
    # relative to the project's root.
    variable testbenches {
        ctrl_reset_tb reset {benches/ctrl_reset_tb.sv rtl/flareg_ctrl.sv}
        ctrl_check_tb check {benches/ctrl_check_tb.sv rtl/flareg_ctrl.sv}
        ctrl_model_tb model {benches/ctrl_model_tb.sv rtl/flareg_ctrl.sv model/flareg_model.sv}
    }

    # Counted figures. signoff judges every value printed under a name, so each testbench's
    # own count is printed under its prefix and only the sum goes out under the bare name.
    variable counted {failures checks}
}

proc ctrl_sim::fail {message} {
    return -code error -errorcode CTRL_SIM $message
}

# FIGURES OF ONE TESTBENCH
# Returns the output with the counted figures renamed, and a dictionary of the figures under
# the names they are printed with. Every figure of these testbenches is a count.
proc ctrl_sim::relabel {top prefix output} {
    variable counted
    set lines {}
    set figures {}
    set own {}
    foreach line [split [string trimright $output \n] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line - name value]} {
            if {![regexp {^[0-9]+$} $value]} {
                fail "$top printed a figure that is not a count: $line"
            }
            if {[dict exists $own $name]} {
                fail "$top printed $name twice"
            }
            dict set own $name $value
            if {$name in $counted} {
                set name ${prefix}_$name
                set line "$name = $value"
            }
            dict set figures $name $value
        }
        lappend lines $line
    }

    if {[dict size $own] == 0} {
        fail "$top printed no figure"
    }
    if {[dict exists $own failures] != [dict exists $own checks]} {
        fail "$top printed failures and checks apart"
    }
    if {[dict exists $own checks] && [dict get $own checks] == 0} {
        fail "$top ran no check"
    }
    if {![regexp -line {^\S+: \$finish called} $output]} {
        fail "$top did not reach \$finish"
    }
    return [list [join $lines \n] $figures]
}

# SUMS
# Takes top, prefix and figures of each testbench in the order run, and returns the lines of
# the sums.
proc ctrl_sim::total {results} {
    variable counted
    set owners {}
    foreach {top prefix figures} $results {
        foreach name [dict keys $figures] {
            if {[dict exists $owners $name]} {
                fail "$name is printed by both [dict get $owners $name] and $top"
            }
            dict set owners $name $top
        }
    }

    set lines {}
    foreach name $counted {
        set sum 0
        set found 0
        foreach {top prefix figures} $results {
            if {[dict exists $figures ${prefix}_$name]} {
                incr sum [dict get $figures ${prefix}_$name]
                incr found
            }
        }
        if {$found == 0} {
            fail "no testbench printed $name"
        }
        lappend lines "$name = $sum"
    }
    return [join $lines \n]
}

# COMPILE AND RUN
# A testbench must end by itself and print its counts. The time-out only catches a hung
# simulator, because every testbench bounds its own waits.
proc ctrl_sim::main {root work} {
    variable testbenches
    file mkdir $work

    foreach tool {iverilog vvp timeout} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }

    set results {}
    foreach {top prefix sources} $testbenches {
        set paths {}
        foreach source $sources {
            set path [file join $root $source]
            if {![file readable $path]} {
                fail "$top: cannot read $source"
            }
            lappend paths $path
        }
        set program [file join $work $top.vvp]

        if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $program {*}$paths 2>@1} output]} {
            puts $output
            fail "$top does not compile"
        }

        set status [catch {exec timeout 600 vvp -n $program 2>@1} output]
        if {$status} {
            puts $output
            fail "$top stopped with an error"
        }
        if {[catch {relabel $top $prefix $output} relabelled]} {
            puts $output
            fail $relabelled
        }
        lassign $relabelled lines figures
        puts $lines
        lappend results $top $prefix $figures
    }
    puts [total $results]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build ctrl sim]
    }
    if {[catch {ctrl_sim::main $root $work} message]} {
        puts stderr "ctrl_sim: $message"
        exit 1
    }
}
