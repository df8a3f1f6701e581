package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc plots loop_table.tcl]
set cases [file join $root tests cases]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1)}]

# FILE HELPERS

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Both probe runs of a cut with loop gain T(f) = [command f], as wrdata writes
# them, 20 points a decade from 100 Hz to 100 MHz. The cut has a conductance
# on each side and some reverse transmission, and T = (yab + yba) / (yaa + ybb).
proc probe_runs {name command} {
    set header "frequency v(a) v(a) v(b) v(b) i(vprobe) i(vprobe)\n"
    set voltage_text $header
    set current_text $header
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {10 ** (2 + $k / 20.0)}]
        set loop [{*}$command $f]

        set yaa [list [expr {1 / 4e3}] 0]
        set ybb [list [expr {1 / 1e3}] 0]
        set yba [list [expr {0.05 / 4e3}] 0]
        set yab [measure::combine 1 [measure::product $loop [measure::combine 1 $yaa 1 $ybb]] -1 $yba]
        set sum [measure::combine 1 $yaa 1 $yab 1 $yba 1 $ybb]

        set va1 [measure::quotient [measure::combine -1 $yab -1 $ybb] $sum]
        set vb1 [measure::quotient [measure::combine 1 $yaa 1 $yba] $sum]
        set i1 [measure::quotient [measure::combine 1 [measure::product $yab $yba] -1 [measure::product $yaa $ybb]] $sum]
        set v2 [measure::quotient {1 0} $sum]
        set i2 [measure::quotient [measure::combine -1 $yba -1 $ybb] $sum]
        append voltage_text [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e\n" $f {*}$va1 {*}$vb1 {*}$i1]
        append current_text [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e\n" $f {*}$v2 {*}$v2 {*}$i2]
    }
    return [list [write_file ${name}_v.dat $voltage_text] [write_file ${name}_i.dat $current_text]]
}

# T0 / ((1 + jf/p1) (1 + jf/p2) ...)
proc poles {gain args} {
    return [list pole_product $gain $args]
}

proc pole_product {gain poles f} {
    set value [list $gain 0]
    foreach pole $poles {
        set value [measure::quotient $value [list 1 [expr {$f / $pole}]]]
    }
    return $value
}

proc expected_phase {poles f} {
    set phase 0
    foreach pole $poles {
        set phase [expr {$phase - atan($f / $pole) * 180 / $::pi}]
    }
    return $phase
}

proc expected_gain {gain poles f} {
    set db [expr {20 * log10($gain)}]
    foreach pole $poles {
        set db [expr {$db - 10 * log10(1 + ($f / $pole) ** 2)}]
    }
    return $db
}

# Margins and sweep rows from a table, read as gnuplot's index 0 and 1.
proc read_back {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set blocks {}
    foreach block [split [string map [list \n\n\n \x00] $text] \x00] {
        set rows {}
        foreach line [split $block \n] {
            if {$line ne "" && ![string match #* $line]} {
                lappend rows $line
            }
        }
        lappend blocks $rows
    }
    return $blocks
}

# Rows whose gain or phase is off by more than 1e-3 dB or 1e-2 degrees.
proc misfits {path gain poles} {
    set result {}
    foreach row [lindex [read_back $path] 1] {
        lassign $row f db phase
        if {abs($db - [expected_gain $gain $poles $f]) > 1e-3 || abs($phase - [expected_phase $poles $f]) > 1e-2} {
            lappend result $row
        }
    }
    return $result
}

proc table_for {name command} {
    set output [file join $::scratch $name.table]
    loop_table::write {*}[probe_runs $name $command] $output
    return $output
}

proc run_script {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args} output]
    return [list $code [string match "*Error: *" $output]]
}

# KNOWN LOOPS

test loop_table-1 {one-pole loop, every row} -body {
    set table [table_for single [poles 100 1e4]]
    list [llength [lindex [read_back $table] 1]] [misfits $table 100 1e4]
} -result {121 {}}

test loop_table-2 {one-pole loop at its pole, 3 dB down and 45 degrees lagging} -body {
    set table [table_for single_pole [poles 100 1e4]]
    foreach row [lindex [read_back $table] 1] {
        lassign $row f db phase
        if {abs($f - 1e4) < 1} {
            return [format "%.3f %.3f" $db $phase]
        }
    }
} -result {36.990 -45.000}

test loop_table-3 {three-pole loop passes -180 degrees without a jump} -body {
    set table [table_for triple [poles 100 1e5 1e6 1e7]]
    set phase [lindex [read_back $table] 1 end 2]
    list [misfits $table 100 {1e5 1e6 1e7}] [expr {$phase < -260 && $phase > -270}]
} -result {{} 1}

test loop_table-4 {margins block, crossover then phase margin} -body {
    set table [table_for single_margins [poles 100 1e4]]
    lassign [lindex [read_back $table] 0 0] fc pm
    set fc_expected [expr {1e4 * sqrt(100 ** 2 - 1)}]
    set pm_expected [expr {180 - atan(sqrt(100 ** 2 - 1)) * 180 / $pi}]
    list [expr {abs($fc / $fc_expected - 1) < 0.01}] [expr {abs($pm - $pm_expected) < 0.5}]
} -result {1 1}

test loop_table-4b {one-pole loop never reaches -180 degrees, so its gain margin is NaN} -body {
    set table [table_for single_no_crossing [poles 100 1e4]]
    set channel [open $table]
    set lines [split [read $channel] \n]
    close $channel
    lindex [lindex $lines 1] 2
} -result NaN

test loop_table-5 {ngspice loop of tests/cases near 65 degrees} -body {
    set folder [file join $scratch tian_case]
    file mkdir $folder
    write_file [file join tian_case .spiceinit] "set num_threads=1\n"
    file copy -force [file join $cases tian_loop.sp] $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b tian_loop.sp >& ngspice.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on tian_loop.sp: $message"
    }
    loop_table::write [file join $folder wide_v.dat] [file join $folder wide_i.dat] [file join $folder wide.table]

    # T0 = gm1 r1 gm3 (ra || rb) = 1000, poles at 1 / (2 pi r1 c1) and 1 / (2 pi r2 c2)
    set poles [list [expr {1 / (2 * $pi * 1e5 * 1.6e-9)}] [expr {1 / (2 * $pi * 1e3 * 80e-12)}]]
    set worst 0
    foreach row [lindex [read_back [file join $folder wide.table]] 1] {
        lassign $row f db phase
        set worst [expr {max($worst, abs($db - [expected_gain 1000 $poles $f]), abs($phase - [expected_phase $poles $f]))}]
    }
    expr {$worst < 0.05}
} -result 1

# BAD INPUT

test loop_table-6 {missing current run, and the old table removed} -body {
    lassign [probe_runs missing [poles 100 1e4]] voltage current
    set output [write_file missing.table "old\n"]
    list [catch {loop_table::write $voltage [file join $scratch absent_i.dat] $output} message] \
        [string match "*no such file*" $message] [file exists $output]
} -result {1 1 0}

test loop_table-7 {garbled field} -body {
    lassign [probe_runs garbled [poles 100 1e4]] voltage current
    set channel [open $voltage]
    set text [read $channel]
    close $channel
    write_file garbled_v.dat [regsub {\n(\S+) \S+} $text "\n\\1 1.0x-3"]
    loop_table::write $voltage $current [file join $scratch garbled.table]
} -returnCodes error -match glob -result {*line 2, column 2*must be a number*}

test loop_table-8 {runs given in the wrong order} -body {
    lassign [probe_runs order [poles 100 1e4]] voltage current
    loop_table::write $current $voltage [file join $scratch order.table]
} -returnCodes error -match glob -result {*v(B) - v(A) is not 1*}

test loop_table-9 {loop of the wrong sign} -body {
    table_for inverted [poles -100 1e4]
} -returnCodes error -match glob -result {*not a negative-feedback loop*}

test loop_table-10 {command line, good files} -body {
    lassign [probe_runs command [poles 100 1e4]] voltage current
    set output [file join $scratch command.table]
    list {*}[run_script $voltage $current $output] [file exists $output]
} -result {0 0 1}

test loop_table-11 {command line, missing file} -body {
    run_script [file join $scratch absent_v.dat] [file join $scratch absent_i.dat] [file join $scratch absent.table]
} -result {1 1}

test loop_table-12 {command line, no output named} -body {
    lassign [probe_runs usage [poles 100 1e4]] voltage current
    lindex [run_script $voltage $current] 0
} -result 1

file delete -force $scratch
cleanupTests
