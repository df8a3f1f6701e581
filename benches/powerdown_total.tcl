#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval powerdown {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc powerdown::fail {message} {
    return -code error -errorcode POWERDOWN $message
}

# The one "name = number" line of a figure in a log; none, two or a garbled one fail.
proc powerdown::figure {text name} {
    variable number
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
    if {[llength $lines] != 1} {
        fail "expected one line of $name, found [llength $lines]"
    }
    if {![regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" [lindex $lines 0] - value]} {
        fail "cannot read $name from \"[string trim [lindex $lines 0]]\""
    }
    return $value
}

proc powerdown::total {analog controller} {
    if {$analog < 0 || $controller < 0} {
        fail "a share of the current is negative: analog $analog uA, controller $controller uA"
    }
    return [expr {$analog + $controller}]
}

proc powerdown::main {root} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set; this runs after the powerdown deck under signoff"
    }
    set analog [figure [files::read [file join $::env(SIGNOFF_DIR) run.log]] analog_ua]
    if {[catch {exec [info nameofexecutable] [file join $root benches ctrl_power.tcl] 2>@1} output]} {
        fail "the controller's power run failed: $output"
    }
    set controller [figure $output ctrl_pd_ua]
    puts "ctrl_pd_ua = $controller"
    puts "current_ua = [format %.6g [total $analog $controller]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {powerdown::main [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "powerdown: $message"
        exit 1
    }
}
