package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure.tcl]
set cases [file join $root tests cases]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# FILE HELPERS

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Table in the layout of wrdata with wr_singlescale and wr_vecnames.
proc write_table {name header rows} {
    set text [format "%-16s" [lindex $header 0]]
    foreach column [lrange $header 1 end] {
        append text [format "%-16s" $column]
    }
    append text \n
    foreach row $rows {
        foreach value $row {
            append text [format " % .8e" $value]
        }
        append text \n
    }
    return [write_file $name $text]
}

# Rows {t v1 v2 ...} of piecewise-linear waveforms, given as knot lists
# {t v t v ...} over the same span, sampled every step and at every knot.
proc waveform {step args} {
    set times {}
    foreach knots $args {
        foreach {t v} $knots {
            lappend times $t
        }
    }
    set first [lindex [lsort -real $times] 0]
    set last [lindex [lsort -real $times] end]
    for {set k 0} {$first + $k * $step < $last} {incr k} {
        lappend times [expr {$first + $k * $step}]
    }
    set rows {}
    foreach t [femtoseconds $times] {
        set row [list $t]
        foreach knots $args {
            lappend row [knot_value $knots $t]
        }
        lappend rows $row
    }
    return $rows
}

# Sorted times without repeats, on a 1 fs grid.
proc femtoseconds {times} {
    set snapped {}
    foreach t $times {
        lappend snapped [expr {round($t * 1e15) / 1e15}]
    }
    return [lsort -real -unique $snapped]
}

proc knot_value {knots t} {
    foreach {t0 v0} [lrange $knots 0 end-2] {t1 v1} [lrange $knots 2 end] {
        if {$t >= $t0 - 1e-18 && $t <= $t1 + 1e-18} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    error "time $t outside the knots"
}

proc rounded {figures digits} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.${digits}f $value]
    }
    return $result
}

# Runs the script as the sign-off tool does. Returns {exit stdout stderr}.
proc run_cli {args} {
    set error_path [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2> $error_path} output details]
    if {$code} {
        set status [lindex [dict get $details -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $details -errorcode] 2] : -1}]
        set output [string map [list "child process exited abnormally" ""] $output]
    }
    set channel [open $error_path]
    set errors [read $channel]
    close $channel
    return [list $code [string trim $output] [string trim $errors]]
}

proc cli_error {args} {
    lassign [run_cli {*}$args] code output errors
    return [list $code [expr {$output eq ""}] [string match "Error: *" $errors]]
}

# Figures that differ from the expected ones by more than 1e-3 plus 1 ppm.
proc mismatches {figures expected} {
    if {[dict keys $figures] ne [dict keys $expected]} {
        return "figures [dict keys $figures], expected [dict keys $expected]"
    }
    set result {}
    dict for {name value} $expected {
        set actual [dict get $figures $name]
        if {abs($actual - $value) > 1e-3 + 1e-6 * abs($value)} {
            lappend result "$name $actual, expected $value"
        }
    }
    return $result
}

proc figure_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value]} {
            return "unexpected line: $line"
        }
        lappend result $name $value
    }
    return $result
}

# Runs a deck from tests/cases in its own folder, once, and returns the folder.
proc ngspice_case {deck} {
    set folder [file join $::scratch [file rootname $deck]]
    if {[file isdirectory $folder]} {
        return $folder
    }
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    file copy [file join $::cases $deck] $folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck >& ngspice.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }
    return $folder
}

# READER

test reader-1 {transient record from ngspice} -body {
    set table [measure::read_table [file join [ngspice_case rc_startup.sp] startup.dat] {2 4}]
    list [dict get $table names] [expr {[llength [lindex [dict get $table columns] 0]] > 1000}] \
        [format %.3f [lindex [dict get $table columns] 1 end]]
} -result {{time v(out) v(in) v(half)} 1 1.200}

test reader-2 {complex vectors from ngspice take two columns each} -body {
    set table [measure::read_table [file join [ngspice_case tian_loop.sp] wide_v.dat] 7]
    dict get $table names
} -result {frequency v(a_wide) v(a_wide) v(b_wide) v(b_wide) i(vprobe_wide) i(vprobe_wide)}

test reader-3 {missing file} -body {
    measure::read_table [file join $scratch absent.dat] 2
} -returnCodes error -match glob -result {*no such file*}

test reader-4 {empty file} -body {
    measure::read_table [write_file empty.dat ""] 2
} -returnCodes error -match glob -result {*empty file*}

test reader-5 {blank lines only} -body {
    measure::read_table [write_file blank.dat "\n  \n\n"] 2
} -returnCodes error -match glob -result {*empty file*}

test reader-6 {header with the wrong column count} -body {
    measure::read_table [write_table three.dat {time v(out) v(vc)} {{0 1 2} {1 1 2}}] 2
} -returnCodes error -match glob -result {*header has 3 columns*}

test reader-7 {no header line} -body {
    measure::read_table [write_file bare.dat " 0.0 1.2\n 1.0 1.2\n"] 2
} -returnCodes error -match glob -result {*not a header*}

test reader-8 {non-numeric field} -body {
    measure::read_table [write_file word.dat "time v(out)\n0 1.2\n1e-9 high\n"] 2
} -returnCodes error -match glob -result {*line 3, column 2*must be a number*}

test reader-9 {nan field} -body {
    measure::read_table [write_file nan.dat "time v(out)\n0 1.2\n1e-9 nan\n"] 2
} -returnCodes error -match glob -result {*must be a number*}

test reader-10 {short row} -body {
    measure::read_table [write_file short.dat "time v(out)\n0 1.2\n1e-9\n"] 2
} -returnCodes error -match glob -result {*1 fields under a header of 2*}

test reader-11 {single row} -body {
    measure::read_table [write_table single.dat {time v(out)} {{0 1.2}}] 2
} -returnCodes error -match glob -result {*1 data rows*}

test reader-12 {decreasing time} -body {
    measure::read_table [write_table backward.dat {time v(out)} {{0 1.2} {2e-9 1.2} {1e-9 1.2}}] 2
} -returnCodes error -match glob -result {*not increasing at data row 3*}

test reader-13 {repeated time} -body {
    measure::read_table [write_table repeated.dat {time v(out)} {{0 1.2} {1e-9 1.2} {1e-9 1.3}}] 2
} -returnCodes error -match glob -result {*not increasing*}

test reader-14 {decreasing frequency} -body {
    measure::read_table [write_table falling.dat {frequency v(a) v(a)} {{10 1 0} {1 1 0}}] 3
} -returnCodes error -match glob -result {*frequency is not increasing*}

test reader-15 {integer with a leading zero is decimal} -body {
    lindex [dict get [measure::read_table [write_file octal.dat "time v(out)\n0 010\n1 010\n"] 2] columns] 1
} -result {10.0 10.0}

# LOAD STEP

# Edges at 1 us and 3 us. Final values 1.19 V at 20 mA and 1.2 V at 1 mA.
set rise 1e-6
set fall 3e-6

# Dip 150 mV, rebound 90 mV. Overshoot 110 mV, rebound 50 mV.
set dip_first [write_table dip_first.dat {time v(vout)} [waveform 1e-9 {
    0 1.2  1e-6 1.2  1.02e-6 1.04  1.06e-6 1.28  1.2e-6 1.19
    3e-6 1.19  3.025e-6 1.31  3.07e-6 1.15  3.15e-6 1.2  5e-6 1.2}]]

# Dip 60 mV, rebound 110 mV. Overshoot 40 mV, rebound 130 mV.
set rebound_first [write_table rebound_first.dat {time v(vout)} [waveform 1e-9 {
    0 1.2  1e-6 1.2  1.02e-6 1.13  1.06e-6 1.30  1.2e-6 1.19
    3e-6 1.19  3.025e-6 1.24  3.07e-6 1.07  3.15e-6 1.2  5e-6 1.2}]]

test loadstep-1 {dip larger than rebound} -body {
    rounded [measure::loadstep $dip_first -rise $rise -fall $fall] 3
} -result {undershoot_mv 150.000 overshoot_mv 110.000 recovery_up_ns 181.333 recovery_down_ns 130.800}

test loadstep-2 {rebound larger than dip} -body {
    rounded [measure::loadstep $rebound_first -rise $rise -fall $fall] 3
} -result {undershoot_mv 110.000 overshoot_mv 130.000 recovery_up_ns 184.727 recovery_down_ns 142.615}

test loadstep-3 {recovery counts the last exit from the band} -body {
    set path [write_table ringing.dat {time v(vout)} [waveform 1e-9 {
        0 1.2  1e-6 1.2  1.02e-6 1.04  1.06e-6 1.28  1.2e-6 1.19  1.3e-6 1.22  1.4e-6 1.19
        3e-6 1.19  3.025e-6 1.31  3.07e-6 1.15  3.15e-6 1.2  5e-6 1.2}]]
    rounded [measure::loadstep $path -rise $rise -fall $fall] 3
} -result {undershoot_mv 150.000 overshoot_mv 110.000 recovery_up_ns 360.000 recovery_down_ns 130.800}

test loadstep-4 {narrower band} -body {
    rounded [measure::loadstep $dip_first -rise $rise -fall $fall -band 0.006] 3
} -result {undershoot_mv 150.000 overshoot_mv 110.000 recovery_up_ns 190.667 recovery_down_ns 140.400}

test loadstep-5 {no recovery time when the band is never left} -body {
    rounded [measure::loadstep $dip_first -rise $rise -fall $fall -band 0.2] 3
} -result {undershoot_mv 150.000 overshoot_mv 110.000 recovery_up_ns 0.000 recovery_down_ns 0.000}

test loadstep-6 {not settled before the falling edge} -body {
    set path [write_table drift_up.dat {time v(vout)} [waveform 1e-9 {
        0 1.2  1e-6 1.2  1.02e-6 1.04  1.2e-6 1.19  2.9e-6 1.19  3e-6 1.17  3.1e-6 1.2  5e-6 1.2}]]
    measure::loadstep $path -rise $rise -fall $fall
} -returnCodes error -match glob -result {*before the falling edge has not settled*}

test loadstep-7 {not settled at the end} -body {
    set path [write_table drift_down.dat {time v(vout)} [waveform 1e-9 {
        0 1.2  1e-6 1.2  1.02e-6 1.04  1.2e-6 1.19  3e-6 1.19  3.1e-6 1.2  4.92e-6 1.2  5e-6 1.22}]]
    measure::loadstep $path -rise $rise -fall $fall
} -returnCodes error -match glob -result {*at the end of the data has not settled*}

test loadstep-8 {edges swapped} -body {
    measure::loadstep $dip_first -rise $fall -fall $rise
} -returnCodes error -match glob -result {*falling edge must come*}

test loadstep-9 {data that end too soon after the falling edge} -body {
    measure::loadstep $dip_first -rise $rise -fall 4.95e-6
} -returnCodes error -match glob -result {*less than 100 ns after the falling edge*}

test loadstep-10 {missing option} -body {
    measure::loadstep $dip_first -rise $rise
} -returnCodes error -match glob -result {*-fall is required*}

# START-UP

# EN at 1 us. VOUT peaks 150 mV above 1.2 V at 3 us and is back at 4 us. The
# glitches before the edge must not count.
set edge 1e-6
set startup_rows [waveform 1e-9 \
    {0 0  0.5e-6 1.6  0.9e-6 0  1.1e-6 0  3e-6 1.35  4e-6 1.2  8e-6 1.2} \
    {0 1.8  0.9e-6 0.2  1e-6 0.2  2e-6 1.6  4e-6 0.9  8e-6 0.9} \
    {0 1.8  0.5e-6 1.8  0.9e-6 1.0  1.5e-6 1.7  3e-6 0.8  8e-6 0.8}]
set startup_full [write_table startup_full.dat {time v(vout) v(vc) v(gate)} $startup_rows]
set startup_rows_vout {}
foreach row $startup_rows {
    lappend startup_rows_vout [lrange $row 0 1]
}
set startup_vout [write_table startup_vout.dat {time v(vout)} $startup_rows_vout]

test startup-1 {four columns} -body {
    rounded [measure::startup $startup_full -edge $edge] 3
} -result {t_start_us 2.920 peak_mv 150.000 vc_peak_v 1.600 gate_peak_v 1.700}

test startup-2 {VOUT alone} -body {
    rounded [measure::startup $startup_vout -edge $edge] 3
} -result {t_start_us 2.920 peak_mv 150.000}

test startup-3 {late dip sets the start-up time} -body {
    set path [write_table startup_dip.dat {time v(vout)} [waveform 1e-9 {
        0 0  1e-6 0  2e-6 1.2  2.5e-6 1.17  3e-6 1.2  6e-6 1.2}]]
    rounded [measure::startup $path -edge $edge] 3
} -result {t_start_us 1.800 peak_mv 0.000}

test startup-4 {RC charge simulated by ngspice} -body {
    set figures [measure::startup [file join [ngspice_case rc_startup.sp] startup.dat] -edge $edge]
    # tau ln(100), plus half the 1 ns edge
    set expected [expr {log(100) + 0.0005}]
    list [expr {abs([dict get $figures t_start_us] - $expected) < 0.01}] \
        [expr {[dict get $figures peak_mv] < 0.1}] [rounded [dict remove $figures t_start_us peak_mv] 3]
} -result {1 1 {vc_peak_v 1.200 gate_peak_v 0.600}}

test startup-5 {three columns} -body {
    set path [write_table startup_three.dat {time v(vout) v(vc)} {{0 0 0} {1e-6 1.2 1} {2e-6 1.2 1}}]
    measure::startup $path -edge 0
} -returnCodes error -match glob -result {*header has 3 columns*expected 2 or 4*}

test startup-6 {not settled at the end} -body {
    set path [write_table startup_ramp.dat {time v(vout)} [waveform 1e-9 {0 0  1e-6 0  6e-6 1.2}]]
    measure::startup $path -edge $edge
} -returnCodes error -match glob -result {*has not settled*}

test startup-7 {edge after the data} -body {
    measure::startup $startup_vout -edge 9e-6
} -returnCodes error -match glob -result {*less than 100 ns after the EN edge*}

# PLATEAUS

# 1.21 V from 1 to 2 us, 1.175 V from 4 to 5 us, and a ramp from 1.19 V to
# 1.23 V from 6 to 8 us sampled densely in its first quarter.
set plateau_knots {0 1.2  1e-6 1.21  2e-6 1.21  2.5e-6 1.2  4e-6 1.175  5e-6 1.175  5.5e-6 1.2
    6e-6 1.19  8e-6 1.23  10e-6 1.23}
set plateau_times {}
for {set k 0} {$k <= 100} {incr k} {
    lappend plateau_times [expr {$k * 1e-7}]
}
for {set k 0} {$k <= 500} {incr k} {
    lappend plateau_times [expr {6e-6 + $k * 1e-9}]
}
set plateau_rows {}
foreach t [femtoseconds $plateau_times] {
    lappend plateau_rows [list $t [knot_value $plateau_knots $t]]
}
set plateau_path [write_table plateaus.dat {time v(vout)} $plateau_rows]

test plateaus-1 {larger error last} -body {
    rounded [measure::plateaus $plateau_path -target 1.2 -window {1e-6 2e-6} -window {4e-6 5e-6}] 3
} -result {error_mv 25.000}

test plateaus-2 {larger error first} -body {
    rounded [measure::plateaus $plateau_path -target 1.2 -window {4e-6 5e-6} -window {1e-6 2e-6}] 3
} -result {error_mv 25.000}

test plateaus-3 {positive error alone} -body {
    rounded [measure::plateaus $plateau_path -target 1.2 -window {1e-6 2e-6}] 3
} -result {error_mv 10.000}

test plateaus-4 {mean weighted by time} -body {
    rounded [measure::plateaus $plateau_path -target 1.2 -window {6e-6 8e-6}] 3
} -result {error_mv 10.000}

test plateaus-5 {target moves the error} -body {
    rounded [measure::plateaus $plateau_path -target 1.18 -window {1e-6 2e-6} -window {4e-6 5e-6}] 3
} -result {error_mv 30.000}

test plateaus-6 {window past the end of the data} -body {
    measure::plateaus $plateau_path -target 1.2 -window {9e-6 11e-6}
} -returnCodes error -match glob -result {*outside the data*}

test plateaus-7 {window before the data} -body {
    measure::plateaus $plateau_path -target 1.2 -window {-1e-6 1e-6}
} -returnCodes error -match glob -result {*outside the data*}

test plateaus-8 {reversed window} -body {
    measure::plateaus $plateau_path -target 1.2 -window {2e-6 1e-6}
} -returnCodes error -match glob -result {*is empty*}

test plateaus-9 {no window} -body {
    measure::plateaus $plateau_path -target 1.2
} -returnCodes error -match glob -result {*at least one -window*}

# LOOP GAIN, BEHAVIOURAL LOOPS SIMULATED BY NGSPICE

# Closed form of the loops in tests/cases/tian_loop.sp, from its parameters.
proc loop_parameters {} {
    set channel [open [file join $::cases tian_loop.sp]]
    set text [read $channel]
    close $channel
    set values {}
    foreach {- line} [regexp -all -inline -line {^\.param (.*)$} $text] {
        foreach {- name value} [regexp -all -inline {(\w+) = (\S+)} $line] {
            dict set values $name $value
        }
    }
    return $values
}

proc closed_form {c2} {
    set p [loop_parameters]
    set pi [expr {acos(-1)}]
    set parallel [expr {[dict get $p ra] * [dict get $p rb] / ([dict get $p ra] + [dict get $p rb])}]
    set t0 [expr {[dict get $p gm1] * [dict get $p r1] * [dict get $p gm3] * $parallel}]
    set p1 [expr {1 / (2 * $pi * [dict get $p r1] * [dict get $p c1])}]
    set p2 [expr {1 / (2 * $pi * [dict get $p r2] * [dict get $p $c2])}]
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        if {$t0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2)) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set margin [expr {180 - (atan($low / $p1) + atan($low / $p2)) * 180 / $pi}]
    return [dict create pm_deg $margin fc_hz $low t0_db [expr {20 * log10($t0)}]]
}

proc compare_loop {name} {
    set folder [ngspice_case tian_loop.sp]
    set figures [measure::tian [file join $folder ${name}_v.dat] [file join $folder ${name}_i.dat]]
    set expected [closed_form c2_$name]
    set problems {}
    if {abs([dict get $figures pm_deg] - [dict get $expected pm_deg]) > 1} {
        lappend problems "pm_deg [dict get $figures pm_deg], expected [dict get $expected pm_deg]"
    }
    if {abs([dict get $figures fc_hz] / [dict get $expected fc_hz] - 1) > 0.02} {
        lappend problems "fc_hz [dict get $figures fc_hz], expected [dict get $expected fc_hz]"
    }
    if {abs([dict get $figures t0_db] - [dict get $expected t0_db]) > 0.05} {
        lappend problems "t0_db [dict get $figures t0_db], expected [dict get $expected t0_db]"
    }
    if {[dict exists $figures gm_db]} {
        lappend problems "gm_db [dict get $figures gm_db], expected none"
    }
    return $problems
}

# Printed by tian where the phase never falls to -180 degrees
set no_crossing "gm_db: no phase crossing\n"


test tian-1 {closed-form loops match their expected margins} -body {
    list [format %.0f [dict get [closed_form c2_wide] pm_deg]] [format %.0f [dict get [closed_form c2_narrow] pm_deg]]
} -result {66 30}

test tian-2 {loop near 65 degrees simulated} -body {
    compare_loop wide
} -output $no_crossing -result {}

test tian-3 {loop near 30 degrees simulated} -body {
    compare_loop narrow
} -output $no_crossing -result {}

test tian-4 {voltage injection alone misses the crossover of this cut} -body {
    set folder [ngspice_case tian_loop.sp]
    lassign [measure::read_complex [file join $folder wide_v.dat] 3] frequency vectors
    lassign $vectors va vb
    set estimate {}
    foreach a $va b $vb {
        lappend estimate [measure::quotient [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]] $b]
    }
    measure::margins $frequency $estimate
} -returnCodes error -match glob -result {*never crosses 1*}

# LOOP GAIN, SYNTHETIC RECORDS

proc cadd {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    return [list $re $im]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc cneg {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}

# Writes the two probe runs of a cut whose loop gain has the given gain (dB)
# and phase (degrees), each piecewise linear in log10(f), 20 points a decade
# from 1 Hz to 100 MHz. The cut is an RC on each side with some reverse
# transmission: T = (yab + yba) / (yaa + ybb).
proc synthetic_loop {name gain_knots phase_knots {sign 1}} {
    set pi [expr {acos(-1)}]
    set voltage_rows {}
    set current_rows {}
    for {set k 0} {$k <= 160} {incr k} {
        set decade [expr {$k / 20.0}]
        set f [expr {10 ** $decade}]
        set w [expr {2 * $pi * $f}]
        set magnitude [expr {$sign * 10 ** ([knot_value $gain_knots $decade] / 20)}]
        set phase [expr {[knot_value $phase_knots $decade] * $pi / 180}]
        set loop [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]

        set yaa [list [expr {1 / 4e3}] [expr {$w * 2e-12}]]
        set ybb [list [expr {1 / 1e3}] [expr {$w * 10e-12}]]
        set yba [list [expr {0.05 / 4e3}] 0]
        set yab [cadd [cmul $loop [cadd $yaa $ybb]] [cneg $yba]]
        set sum [cadd $yaa $yab $yba $ybb]

        set va1 [cdiv [cneg [cadd $yab $ybb]] $sum]
        set vb1 [cdiv [cadd $yaa $yba] $sum]
        set i1 [cdiv [cadd [cmul $yab $yba] [cneg [cmul $yaa $ybb]]] $sum]
        set v2 [cdiv {1 0} $sum]
        set i2 [cdiv [cneg [cadd $yba $ybb]] $sum]
        lappend voltage_rows [list $f {*}$va1 {*}$vb1 {*}$i1]
        lappend current_rows [list $f {*}$v2 {*}$v2 {*}$i2]
    }
    set header {frequency v(a) v(a) v(b) v(b) i(vprobe) i(vprobe)}
    return [list [write_table ${name}_v.dat $header $voltage_rows] [write_table ${name}_i.dat $header $current_rows]]
}

# Crossings at 10^5.1875, 10^5.8333 (upward) and 10^6.1852 Hz.
set triple_gain {0 38  4 38  5.5 -10  6 5  7 -22  8 -60}

test tian-5 {three crossings, worst margin first} -body {
    set files [synthetic_loop worst_first $triple_gain {0 0  4 -90  5 -140  5.5 -160  6 -110  7 -100  8 -205}]
    mismatches [measure::tian {*}$files] [list pm_deg 32.5 fc_hz [expr {10 ** 5.1875}] gm_db 50.952381 t0_db 38]
} -result {}

test tian-6 {three crossings, worst margin last} -body {
    set files [synthetic_loop worst_last $triple_gain {0 0  4 -90  5 -100  5.5 -110  6 -130  7 -160  8 -205}]
    mismatches [measure::tian {*}$files] [list pm_deg 44.444444 fc_hz [expr {10 ** (6 + 5 / 27.0)}] gm_db 38.888889 t0_db 38]
} -result {}

test tian-7 {phase never reaches -180 degrees, so no gain margin} -body {
    set files [synthetic_loop single {0 38  4 38  5.5 -10  8 -60} {0 0  4 -90  8 -170}]
    mismatches [measure::tian {*}$files] [list pm_deg 66.25 fc_hz [expr {10 ** 5.1875}] t0_db 38]
} -output $no_crossing -result {}

test tian-8 {gain margin taken above the crossover, not at a dip below it} -body {
    set files [synthetic_loop conditional {0 60  4 38  5.5 -10  8 -60} \
        {0 0  2 -120  3 -200  4 -150  5 -120  6 -130  7 -170  8 -190}]
    mismatches [measure::tian {*}$files] [list pm_deg 58.125 fc_hz [expr {10 ** 5.1875}] gm_db 50 t0_db 60]
} -result {}

test tian-9 {positive feedback at low frequency} -body {
    measure::tian {*}[synthetic_loop inverted {0 38  4 38  5.5 -10  8 -60} {0 0  4 -90  8 -170} -1]
} -returnCodes error -match glob -result {*not a negative-feedback loop*}

test tian-10 {sweep that starts above the dominant pole} -body {
    set files [synthetic_loop late_start {0 40  8 -72} {0 -100  8 -140}]
    mismatches [measure::tian {*}$files] [list pm_deg 65.714286 fc_hz [expr {10 ** (20 / 7.0)}] t0_db 40]
} -output $no_crossing -result {}

test tian-11 {positive feedback with the sweep above the dominant pole} -body {
    measure::tian {*}[synthetic_loop late_inverted {0 40  8 -72} {0 -100  8 -140} -1]
} -returnCodes error -match glob -result {*not a negative-feedback loop*}

test tian-12 {gain never falls to 1} -body {
    measure::tian {*}[synthetic_loop high {0 40  8 20} {0 0  8 -90}]
} -returnCodes error -match glob -result {*never crosses 1*}

test tian-13 {runs given in the wrong order} -body {
    lassign [synthetic_loop order {0 38  4 38  5.5 -10  8 -60} {0 0  4 -90  8 -170}] voltage current
    measure::tian $current $voltage
} -returnCodes error -match glob -result {*v(B) - v(A) is not 1*}

test tian-14 {A and B columns swapped} -body {
    lassign [synthetic_loop swapped {0 38  4 38  5.5 -10  8 -60} {0 0  4 -90  8 -170}] voltage current
    set channel [open $voltage]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set rows {}
    foreach row [lrange $lines 1 end] {
        lassign $row f ar ai br bi ir ii
        lappend rows [list $f $br $bi $ar $ai $ir $ii]
    }
    set voltage [write_table swapped_v.dat {frequency v(b) v(b) v(a) v(a) i(vprobe) i(vprobe)} $rows]
    measure::tian $voltage $current
} -returnCodes error -match glob -result {*v(B) - v(A) is not 1*}

test tian-15 {real columns in place of complex ones} -body {
    set path [write_table real.dat {frequency v(a) v(b) i(vprobe)} {{1 1 1 1} {10 1 1 1}}]
    measure::tian $path $path
} -returnCodes error -match glob -result {*header has 4 columns*}

test tian-16 {different frequency points} -body {
    lassign [synthetic_loop short {0 38  4 38  5.5 -10  8 -60} {0 0  4 -90  8 -170}] voltage current
    set channel [open $current]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    measure::tian $voltage [write_file short_i.dat [join [lrange $lines 0 end-1] \n]]
} -returnCodes error -match glob -result {*different frequency points*}

test tian-17 {missing current run} -body {
    lassign [synthetic_loop alone {0 38  4 38  5.5 -10  8 -60} {0 0  4 -90  8 -170}] voltage
    measure::tian $voltage [file join $scratch absent_i.dat]
} -returnCodes error -match glob -result {*absent_i.dat: no such file*}

# The shape of a mismatch sample whose cut loop has a pair of right-half-plane poles: the gain
# falls at 40 dB a decade while the phase rises through 180 degrees, and crosses 1 near +229.
test tian-18 {phase rising through 180 degrees before the crossover} -body {
    measure::tian {*}[synthetic_loop rising {0 65  5 65  5.25 68  5.5 66  6 43  7 0  8 -20} \
        {0 0  5 15  5.5 111  6 170  7 229  8 240}]
} -returnCodes error -match glob -result {*right-half-plane poles*}

test tian-19 {phase lead where the gain rises through 1 is no error} -body {
    set files [synthetic_loop lead_upward $triple_gain {0 0  4 -90  5 -140  5.5 -160  5.8 10  6 -110  7 -100  8 -205}]
    format %.3f [dict get [measure::tian {*}$files] pm_deg]
} -result 32.500

# COMMAND LINE

test cli-1 {loadstep} -body {
    figure_lines [lindex [run_cli loadstep $dip_first -rise 1e-6 -fall 3e-6] 1]
} -result {undershoot_mv 150 overshoot_mv 110 recovery_up_ns 181.333 recovery_down_ns 130.8}

test cli-2 {startup with four columns} -body {
    figure_lines [lindex [run_cli startup $startup_full -edge 1e-6] 1]
} -result {t_start_us 2.92 peak_mv 150 vc_peak_v 1.6 gate_peak_v 1.7}

test cli-3 {startup with VOUT alone} -body {
    figure_lines [lindex [run_cli startup -edge 1e-6 $startup_vout] 1]
} -result {t_start_us 2.92 peak_mv 150}

test cli-4 {plateaus, windows as one word each} -body {
    figure_lines [lindex [run_cli plateaus $plateau_path -target 1.2 -window "1e-6 2e-6" -window {{4e-6 5e-6}}] 1]
} -result {error_mv 25}

test cli-5 {plateaus, windows split by the shell} -body {
    figure_lines [lindex [run_cli plateaus $plateau_path -target 1.2 -window "{4e-6" "5e-6}" -window 1e-6 2e-6] 1]
} -result {error_mv 25}

test cli-6 {tian, phase never reaching -180 degrees} -body {
    set folder [ngspice_case tian_loop.sp]
    lassign [run_cli tian [file join $folder wide_v.dat] [file join $folder wide_i.dat]] code output
    set lines [split $output \n]
    list $code [lindex $lines 0] [regexp -all -line {^gm_db\s*=} $output] [dict keys [figure_lines [join [lrange $lines 1 end] \n]]]
} -result {0 {gm_db: no phase crossing} 0 {pm_deg fc_hz t0_db}}

test cli-6b {tian with a phase crossing prints its gain margin} -body {
    set files [synthetic_loop cli_crossing $triple_gain {0 0  4 -90  5 -100  5.5 -110  6 -130  7 -160  8 -205}]
    lassign [run_cli tian {*}$files] code output
    set figures [figure_lines $output]
    list $code [dict keys $figures] [format %.4f [dict get $figures gm_db]]
} -result {0 {pm_deg fc_hz gm_db t0_db} 38.8889}

test cli-7 {file names relative to SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    figure_lines [lindex [run_cli loadstep dip_first.dat -rise 1e-6 -fall 3e-6] 1]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {undershoot_mv 150 overshoot_mv 110 recovery_up_ns 181.333 recovery_down_ns 130.8}

test cli-8 {rounding noise prints as 0} -body {
    set path [write_table flat.dat {time v(vout)} [waveform 1e-9 {0 1.2  1e-6 1.2  1.0001e-6 1.19  5e-6 1.19}]]
    figure_lines [lindex [run_cli loadstep $path -rise 1e-6 -fall 3e-6] 1]
} -result {undershoot_mv 10 overshoot_mv 0 recovery_up_ns 0 recovery_down_ns 0}

test cli-9 {missing file} -body {
    cli_error loadstep [file join $scratch absent.dat] -rise 1e-6 -fall 3e-6
} -result {1 1 1}

test cli-10 {garbled file} -body {
    cli_error startup [write_file garbled.dat "time v(vout)\n0 0\n1e-6 1.2x\n2e-6 1.2\n"] -edge 0
} -result {1 1 1}

test cli-11 {signal that never settles} -body {
    cli_error startup [write_table cli_ramp.dat {time v(vout)} [waveform 1e-9 {0 0  1e-6 0  6e-6 1.2}]] -edge 1e-6
} -result {1 1 1}

test cli-12 {no unity-gain crossing} -body {
    cli_error tian {*}[synthetic_loop cli_high {0 40  8 20} {0 0  8 -90}]
} -result {1 1 1}

test cli-13 {unknown subcommand} -body {
    cli_error settle $dip_first
} -result {1 1 1}

test cli-14 {no arguments} -body {
    cli_error
} -result {1 1 1}

test cli-15 {unknown option} -body {
    cli_error loadstep $dip_first -rise 1e-6 -fall 3e-6 -window 0
} -result {1 1 1}

test cli-16 {option value that is not a number} -body {
    cli_error loadstep $dip_first -rise 1u -fall 3e-6
} -result {1 1 1}

test cli-17 {second file where one is expected} -body {
    cli_error plateaus $plateau_path $plateau_path -target 1.2 -window 1e-6 2e-6
} -result {1 1 1}

file delete -force $scratch
cleanupTests
