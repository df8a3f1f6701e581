#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ctrl_power {
    variable supply 1.8
    variable period_ns 20.0
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Register outputs are held static in both modes: cleared in power-down, and at the end of
    # the count while running. Every input is static, and only clk toggles.
    variable modes {
        pd  {en 1 pd 1}
        run {en 1 pd 0}
    }
}

proc ctrl_power::fail {message} {
    return -code error -errorcode CTRL_POWER $message
}

# REPORT READER
# Each mode's section starts with "MODE name" and holds the gated clock's activity and exactly
# one Total line of report_power, in W: internal, switching, leakage and total.
proc ctrl_power::parse {text modes} {
    variable number
    set sections {}
    set mode ""
    foreach line [split $text \n] {
        if {[regexp {^MODE (\w+)$} $line - mode]} {
            if {[dict exists $sections $mode]} {
                fail "mode $mode is reported twice"
            }
            dict set sections $mode {}
        } elseif {$mode ne ""} {
            dict lappend sections $mode $line
        }
    }

    set result {}
    foreach mode $modes {
        if {![dict exists $sections $mode]} {
            fail "no report for mode $mode"
        }
        set lines [dict get $sections $mode]
        set activities [lsearch -all -inline -regexp $lines "^gated clock $number $number \\w+\$"]
        set totals [lsearch -all -inline -regexp $lines "^Total +$number +$number +$number +$number "]
        if {[llength $activities] != 1} {
            fail "no single gated clock activity for mode $mode"
        }
        if {[llength $totals] != 1} {
            fail "no single Total line for mode $mode"
        }
        lassign [lrange [lindex $totals 0] 1 4] internal switching leakage total
        dict set result $mode [dict create activity [lindex $activities 0 2] \
            internal $internal switching $switching leakage $leakage total $total]
    }
    return $result
}

proc ctrl_power::microamps {watts} {
    variable supply
    return [expr {$watts / $supply * 1e6}]
}

# SYNTHESIS AND POWER
proc ctrl_power::main {root} {
    variable period_ns
    variable modes

    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file readable $liberty]} {
        fail "cannot read $liberty"
    }
    foreach tool {yosys sta} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set rtl [file join $root rtl flareg_ctrl.sv]
    if {![file readable $rtl]} {
        fail "cannot read rtl/flareg_ctrl.sv"
    }

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] power]
    } else {
        set work [file join $root build ctrl power]
    }
    file delete -force $work
    file mkdir $work

    # The lpflow cells are for other power domains, as in the flow's own list.
    set netlist [file join $work flareg_ctrl.v]
    files::write [file join $work synth.ys] "read_liberty -lib $liberty
read_verilog -sv $rtl
synth -top flareg_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr $netlist
"
    # Yosys's ABC hangs with a long TMPDIR.
    set ::env(TMPDIR) /tmp
    if {[catch {exec yosys -q -l [file join $work synth.log] -s [file join $work synth.ys] >& /dev/null}]} {
        fail "Yosys failed (log in [file join $work synth.log])"
    }
    if {![file exists $netlist]} {
        fail "Yosys wrote no netlist"
    }
    if {[regexp {\$_|\$lut|\$dff|\$dlatch} [files::read $netlist]]} {
        fail "the netlist holds cells that were not mapped to the library"
    }

    set script "read_liberty $liberty
read_verilog $netlist
link_design flareg_ctrl
create_clock -name clk -period $period_ns \[get_ports clk\]
set_load 0.005 \[all_outputs\]

set gates \[get_cells -filter \"ref_name =~ sky130_fd_sc_hd__dlclkp*\"\]
if {\[llength \$gates\] != 1} {
    puts \"ERROR: expected one clock gate, found \[llength \$gates\]\"
    exit 1
}
set gated_clock \[get_pins -of_objects \$gates -filter \"direction == output\"\]
set register_outputs \[get_pins -of_objects \[all_registers -edge_triggered\] -filter \"direction == output\"\]
"
    dict for {mode levels} $modes {
        append script "
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports rst_n -activity 0 -duty 1
"
        dict for {port level} $levels {
            append script "set_power_activity -input_ports $port -activity 0 -duty $level\n"
        }
        append script "set_power_activity -pins \$register_outputs -activity 0 -duty 0
puts \"MODE $mode\"
puts \"gated clock \[get_property \$gated_clock activity\]\"
report_power -digits 6
report_power -instances \[get_cells *\] -digits 6
"
    }
    files::write [file join $work power.tcl] $script

    set log [file join $work power.log]
    if {[catch {exec sta -no_init -exit [file join $work power.tcl] >& $log}]} {
        fail "sta failed (log in $log)"
    }
    set text [files::read $log]
    if {[regexp -line {^(Error|ERROR)} $text]} {
        fail "sta reported an error (log in $log)"
    }

    set figures [parse $text [dict keys $modes]]
    dict for {mode values} $figures {
        dict with values {
            puts "$mode: gated clock [format %.4g [expr {$activity * 1e-6}]] transitions/us,\
                internal [format %.4g [expr {$internal * 1e6}]] uW, switching [format %.4g [expr {$switching * 1e6}]] uW,\
                leakage [format %.4g [expr {$leakage * 1e9}]] nW"
            puts "ctrl_${mode}_ua = [format %.4f [microamps $total]]"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ctrl_power::main [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "ctrl_power: $message"
        exit 1
    }
}
