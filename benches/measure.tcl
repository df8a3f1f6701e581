#!/usr/bin/env tclsh

namespace eval measure {
    variable settle_time 100e-9 ;# stretch that sets each final value
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ERRORS AND ARGUMENTS

proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

proc measure::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        fail "$what must be a number, not \"$text\""
    }
    # scan rather than expr, which reads 010 as octal
    scan $text %f value
    if {abs($value) > 1e300} {
        fail "$what is out of range: $text"
    }
    return $value
}

proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# Split arguments into files and options. Every option takes a number, except
# -window, which takes two. Because bash splits "{t0 t1}" at the space, the
# window is accepted as one word, as two words, or spread over braced words.
proc measure::parse {command arguments defaults file_count} {
    set options $defaults
    set windows {}
    set found {}
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        if {![string match -* $word] || [is_number $word]} {
            lappend found $word
            continue
        }
        if {$word eq "-window" && [dict exists $defaults -window]} {
            set text [lindex $arguments [incr i]]
            while {[string match "\{*" $text] && ![string match "*\}" $text] && $i + 1 < [llength $arguments]} {
                append text " " [lindex $arguments [incr i]]
            }
            set bounds [regexp -all -inline {[^\s{},]+} $text]
            if {[llength $bounds] == 1 && $i + 1 < [llength $arguments]} {
                lappend bounds [lindex $arguments [incr i]]
            }
            if {[llength $bounds] != 2} {
                fail "$command: -window takes two times, t0 and t1, not \"$text\""
            }
            lassign $bounds start stop
            lappend windows [list [number $start "$command -window start"] [number $stop "$command -window end"]]
            continue
        }
        if {![dict exists $defaults $word]} {
            fail "$command: unknown option $word (known: [join [dict keys $defaults] {, }])"
        }
        if {$i + 1 >= [llength $arguments]} {
            fail "$command: option $word needs a value"
        }
        dict set options $word [number [lindex $arguments [incr i]] "$command $word"]
    }

    dict for {name value} $options {
        if {$value eq "" && $name ne "-window"} {
            fail "$command: option $name is required"
        }
    }
    if {[dict exists $defaults -window]} {
        if {![llength $windows]} {
            fail "$command: at least one -window is required"
        }
        dict set options -window $windows
    }
    if {[llength $found] != $file_count} {
        fail "$command: expected $file_count data file(s), got [llength $found] ([join $found { }])"
    }
    dict set options files $found
    return $options
}

# DATA FILES

# A file written by wrdata under wr_singlescale and wr_vecnames: one header line
# of vector names, then one row a point. The scale comes first, and a complex
# vector takes two columns (real, imaginary) under the same name.
proc measure::read_table {path widths} {
    variable number_pattern
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel

    set names {}
    set columns {}
    set number 0
    foreach line [split $text \n] {
        incr number

        # A line of plain decimal numbers is read as a list. Anything else, or a
        # three-digit exponent, is split by hand and each field checked, so that
        # the error names the bad field.
        set checked [expr {![regexp {[^-+.0-9eE \t\r]|[eE][-+]?[0-9]{3}} $line]}]
        if {$checked} {
            set fields $line
        } else {
            set fields [regexp -all -inline {\S+} $line]
        }
        if {![llength $fields]} {
            continue
        }

        if {![llength $names]} {
            set names $fields
            if {[llength $names] ni $widths} {
                fail "$path: header has [llength $names] columns ($names), expected [join $widths { or }]"
            }
            foreach name $names {
                if {[regexp $number_pattern $name]} {
                    fail "$path: first line is not a header of vector names (set wr_vecnames before wrdata)"
                }
            }
            set columns [lrepeat [llength $names] {}]
            continue
        }

        if {[llength $fields] != [llength $names]} {
            fail "$path line $number: [llength $fields] fields under a header of [llength $names]"
        }
        set column 0
        foreach field $fields {
            if {!$checked || [scan $field %f%s value rest] != 1} {
                set value [number $field "$path line $number, column [expr {$column + 1}],"]
            }
            lset columns $column end+1 $value
            incr column
        }
    }

    if {![llength $names]} {
        fail "$path: empty file"
    }
    set scale [lindex $columns 0]
    if {[llength $scale] < 2} {
        fail "$path: [llength $scale] data rows, at least two are needed"
    }
    for {set k 1} {$k < [llength $scale]} {incr k} {
        if {[lindex $scale $k] <= [lindex $scale $k-1]} {
            fail "$path: [lindex $names 0] is not increasing at data row [expr {$k + 1}] ([lindex $scale $k-1], [lindex $scale $k])"
        }
    }
    return [dict create names $names columns $columns]
}

# Complex vectors, each as a list of {re im}.
proc measure::read_complex {path count} {
    set table [read_table $path [expr {1 + 2 * $count}]]
    set names [dict get $table names]
    set columns [dict get $table columns]
    set frequency [lindex $columns 0]
    if {[lindex $frequency 0] <= 0} {
        fail "$path: frequency must be positive, starts at [lindex $frequency 0]"
    }

    set vectors {}
    for {set j 0} {$j < $count} {incr j} {
        set re [expr {1 + 2 * $j}]
        set im [expr {$re + 1}]
        if {[lindex $names $re] ne [lindex $names $im]} {
            fail "$path: columns $re and $im ([lindex $names $re], [lindex $names $im]) are not one complex vector"
        }
        set vector {}
        foreach x [lindex $columns $re] y [lindex $columns $im] {
            lappend vector [list $x $y]
        }
        lappend vectors $vector
    }
    return [list $frequency $vectors]
}

# WAVEFORMS

# Index k with times(k) <= t < times(k+1), held within the data.
proc measure::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interpolate {times values t} {
    set k [locate $times $t]
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples from start to stop, with both ends interpolated.
proc measure::stretch {times values start stop} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$stop <= $start} {
        fail [format "stretch from %.6g s to %.6g s is empty" $start $stop]
    }
    if {$start < $first || $stop > $last} {
        fail [format "stretch from %.6g s to %.6g s lies outside the data (%.6g s to %.6g s)" $start $stop $first $last]
    }

    set part_times [list $start]
    set part_values [list [interpolate $times $values $start]]
    set end [locate $times $stop]
    for {set k [expr {[locate $times $start] + 1}]} {$k <= $end} {incr k} {
        set t [lindex $times $k]
        if {$t > $start && $t < $stop} {
            lappend part_times $t
            lappend part_values [lindex $values $k]
        }
    }
    lappend part_times $stop
    lappend part_values [interpolate $times $values $stop]
    return [list $part_times $part_values]
}

# Time-weighted mean, trapezoidal.
proc measure::mean {times values} {
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

proc measure::maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc measure::minimum {values} {
    return [tcl::mathfunc::min {*}$values]
}

# Mean over the settling stretch that ends at stop. The stretch must itself
# lie within the band, or the signal has not settled.
proc measure::final_value {times values stop band what} {
    variable settle_time
    lassign [stretch $times $values [expr {$stop - $settle_time}] $stop] part_times part_values
    set swing [expr {[maximum $part_values] - [minimum $part_values]}]
    if {$swing >= $band} {
        fail [format "%s has not settled: %.3g mV peak to peak in the %.0f ns before %.6g s, band %.3g mV" \
            $what [expr {1e3 * $swing}] [expr {1e9 * $settle_time}] $stop [expr {1e3 * $band}]]
    }
    return [mean $part_times $part_values]
}

# Time after which the signal stays within final +- band, interpolated where
# it last enters the band, or the first time if it never leaves.
proc measure::settling_time {times values final band} {
    for {set k [expr {[llength $times] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $values $k] - $final) > $band} {
            break
        }
    }
    if {$k < 0} {
        return [lindex $times 0]
    }

    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# Larger of the excursions below and above the final value.
proc measure::excursion {values final} {
    return [expr {max(0.0, $final - [minimum $values], [maximum $values] - $final)}]
}

# LOAD STEP

proc measure::loadstep {args} {
    variable settle_time
    set options [parse loadstep $args {-rise {} -fall {} -band 0.012} 1]
    set rise [dict get $options -rise]
    set fall [dict get $options -fall]
    set band [dict get $options -band]
    if {$band <= 0} {
        fail "loadstep: -band must be positive"
    }
    if {$fall - $rise < $settle_time} {
        fail "loadstep: the falling edge must come at least 100 ns after the rising edge"
    }

    lassign [dict get [read_table [lindex [dict get $options files] 0] 2] columns] times vout
    set end [lindex $times end]
    if {$end - $fall < $settle_time} {
        fail [format "loadstep: the data end at %.6g s, less than 100 ns after the falling edge" $end]
    }

    set final_up [final_value $times $vout $fall $band "VOUT before the falling edge"]
    set final_down [final_value $times $vout $end $band "VOUT at the end of the data"]
    lassign [stretch $times $vout $rise $fall] up_times up_values
    lassign [stretch $times $vout $fall $end] down_times down_values

    return [dict create \
        undershoot_mv [expr {1e3 * [excursion $up_values $final_up]}] \
        overshoot_mv [expr {1e3 * [excursion $down_values $final_down]}] \
        recovery_up_ns [expr {1e9 * ([settling_time $up_times $up_values $final_up $band] - $rise)}] \
        recovery_down_ns [expr {1e9 * ([settling_time $down_times $down_values $final_down $band] - $fall)}]]
}

# START-UP

proc measure::startup {args} {
    variable settle_time
    set options [parse startup $args {-edge {} -band 0.012} 1]
    set edge [dict get $options -edge]
    set band [dict get $options -band]
    if {$band <= 0} {
        fail "startup: -band must be positive"
    }

    set columns [dict get [read_table [lindex [dict get $options files] 0] {2 4}] columns]
    lassign $columns times vout vc gate
    set end [lindex $times end]
    if {$end - $edge < $settle_time} {
        fail [format "startup: the data end at %.6g s, less than 100 ns after the EN edge" $end]
    }

    set final [final_value $times $vout $end $band "VOUT at the end of the data"]
    lassign [stretch $times $vout $edge $end] part_times part_values
    set figures [dict create \
        t_start_us [expr {1e6 * ([settling_time $part_times $part_values $final $band] - $edge)}] \
        peak_mv [expr {1e3 * max(0.0, [maximum $part_values] - $final)}]]

    # Optional v(vc), v(gate)
    if {[llength $columns] == 4} {
        dict set figures vc_peak_v [maximum [lindex [stretch $times $vc $edge $end] 1]]
        dict set figures gate_peak_v [maximum [lindex [stretch $times $gate $edge $end] 1]]
    }
    return $figures
}

# PLATEAUS

proc measure::plateaus {args} {
    set options [parse plateaus $args {-target {} -window {}} 1]
    set target [dict get $options -target]

    lassign [dict get [read_table [lindex [dict get $options files] 0] 2] columns] times vout
    set worst 0.0
    foreach window [dict get $options -window] {
        lassign $window start stop
        set error [expr {abs([mean {*}[stretch $times $vout $start $stop]] - $target)}]
        set worst [expr {max($worst, $error)}]
    }
    return [dict create error_mv [expr {1e3 * $worst}]]
}

# LOOP GAIN

proc measure::product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        fail "loop gain has a zero denominator"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Sum of weight, value pairs.
proc measure::combine {args} {
    set re 0.0
    set im 0.0
    foreach {weight value} $args {
        lassign $value x y
        set re [expr {$re + $weight * $x}]
        set im [expr {$im + $weight * $y}]
    }
    return [list $re $im]
}

proc measure::magnitude {z} {
    lassign $z x y
    return [expr {hypot($x, $y)}]
}

# Loop gain by Tian's method (M. Tian et al., "Striving for small-signal
# stability", IEEE Circuits and Devices Magazine 17(1), 2001), from two .ac runs of
#     vprobe B A dc 0 ac {tian_v}
#     iprobe 0 A dc 0 ac {tian_i}
# with 1 V injected (run 1), then 1 A (run 2). Take the circuit at the cut as a
# two-port I = Y.V over nodes A and B, currents into the circuit, so yab carries
# the loop from B to A. With S the sum of the four, run 1 gives vA1 = -(yab+ybb)/S,
# vB1 = (yaa+yba)/S and run 2 gives v2 = 1/S, i2 = i(vprobe) = -(yba+ybb)/S. Then
# X = i1.v2 - vA1.i2 = -ybb/S, and T is positive for negative feedback:
#     T = (yab+yba)/(yaa+ybb) = (2X - vA1 - i2) / (vB1 + i2 - 2X)
proc measure::loop_gain {path_voltage path_current} {
    lassign [read_complex $path_voltage 3] frequency voltage_run
    lassign [read_complex $path_current 3] frequency_current current_run
    if {[llength $frequency] != [llength $frequency_current]} {
        fail "$path_voltage and $path_current have different frequency points"
    }
    foreach f $frequency g $frequency_current {
        if {abs($f - $g) > 1e-6 * $f} {
            fail "$path_voltage and $path_current have different frequency points ($f Hz, $g Hz)"
        }
    }

    # Check the injections, which also catches swapped runs or columns.
    lassign $voltage_run va1 vb1 i1
    lassign $current_run va2 vb2 i2
    foreach f $frequency a1 $va1 b1 $vb1 a2 $va2 b2 $vb2 {
        set scale [expr {[magnitude $a1] + [magnitude $b1]}]
        if {[magnitude [combine 1 $b1 -1 $a1 -1 {1 0}]] > 1e-5 * (1 + $scale)} {
            fail "$path_voltage: v(B) - v(A) is not 1 at $f Hz; the voltage run comes first, with columns v(A) v(B) i(vprobe)"
        }
        set scale [expr {[magnitude $a2] + [magnitude $b2]}]
        if {[magnitude [combine 1 $b2 -1 $a2]] > 1e-5 * $scale} {
            fail "$path_current: v(B) differs from v(A) at $f Hz; the current run comes second, with columns v(A) v(B) i(vprobe)"
        }
    }

    set loop {}
    foreach a1 $va1 b1 $vb1 p1 $i1 v2 $va2 p2 $i2 {
        set cross [combine 1 [product $p1 $v2] -1 [product $a1 $p2]]
        set numerator [combine 2 $cross -1 $a1 -1 $p2]
        set denominator [combine 1 $b1 1 $p2 -2 $cross]
        lappend loop [quotient $numerator $denominator]
    }
    return [list $frequency $loop]
}

# Margins of a loop gain given as {re im} at each frequency, with the phase
# unwrapped from the lowest frequency. There the phase may lie well below 0,
# because a sweep can start above the dominant pole, but a phase towards 180
# degrees means positive feedback and is an error.
proc measure::margins {frequency loop} {
    set log_frequency {}
    set gain_db {}
    set phase_deg {}
    set pi [expr {acos(-1)}]
    foreach f $frequency z $loop {
        lassign $z x y
        if {hypot($x, $y) == 0} {
            fail "loop gain is zero at $f Hz"
        }
        lappend log_frequency [expr {log10($f)}]
        lappend gain_db [expr {20 * log10(hypot($x, $y))}]
        set phase [expr {atan2($y, $x) * 180 / $pi}]
        if {[llength $phase_deg]} {
            set previous [lindex $phase_deg end]
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360)}]
        }
        lappend phase_deg $phase
    }
    set start [lindex $phase_deg 0]
    if {$start <= -135 || $start >= 45} {
        fail [format "loop gain at %.4g Hz has a phase of %.1f degrees, outside -135 to 45, so it is not a negative-feedback loop there" \
            [lindex $frequency 0] $start]
    }

    # Unity-gain crossings, worst margin
    set crossings {}
    for {set k 0} {$k < [llength $frequency] - 1} {incr k} {
        set g0 [lindex $gain_db $k]
        set g1 [lindex $gain_db $k+1]
        if {($g0 >= 0) == ($g1 >= 0)} {
            continue
        }
        set x [expr {$g0 / ($g0 - $g1)}]
        set p0 [lindex $phase_deg $k]
        set p1 [lindex $phase_deg $k+1]
        set l0 [lindex $log_frequency $k]
        set l1 [lindex $log_frequency $k+1]
        set phase [expr {$p0 + $x * ($p1 - $p0)}]
        set log_f [expr {$l0 + $x * ($l1 - $l0)}]
        # A falling gain goes with a falling phase in a minimum-phase loop (Bode's
        # gain-phase relation), so a phase above 0 where the gain falls through 1 has
        # turned the other way round the circle: right-half-plane poles in the cut
        # circuit, where the phase distance to -180 degrees is no margin.
        if {$g0 >= 0 && $phase > 0} {
            fail [format "the phase where |T| falls through 1 at %.4g Hz is %+.1f degrees: it rose from %.1f degrees at %.4g Hz, so the cut circuit has right-half-plane poles and no phase margin can be read" \
                [expr {10 ** $log_f}] $phase [lindex $phase_deg 0] [lindex $frequency 0]]
        }
        lappend crossings [list [expr {180 + $phase}] $log_f $k]
    }
    if {![llength $crossings]} {
        fail [format "|T| never crosses 1 from %.4g Hz to %.4g Hz (%.1f dB to %.1f dB)" \
            [lindex $frequency 0] [lindex $frequency end] [lindex $gain_db 0] [lindex $gain_db end]]
    }
    set worst [lindex [lsort -real -index 0 $crossings] 0]
    lassign $worst margin log_crossover

    # Gain margin, where the phase first falls to -180 above the lowest crossover
    lassign [lindex $crossings 0] - log_first first
    set gain_margin {}
    for {set k $first} {$k < [llength $frequency] - 1} {incr k} {
        set p0 [lindex $phase_deg $k]
        set p1 [lindex $phase_deg $k+1]
        if {!($p0 > -180 && $p1 <= -180)} {
            continue
        }
        set x [expr {($p0 + 180) / ($p0 - $p1)}]
        set l0 [lindex $log_frequency $k]
        set l1 [lindex $log_frequency $k+1]
        if {$l0 + $x * ($l1 - $l0) < $log_first} {
            continue
        }
        set g0 [lindex $gain_db $k]
        set g1 [lindex $gain_db $k+1]
        set gain_margin [expr {-($g0 + $x * ($g1 - $g0))}]
        break
    }

    set figures [dict create pm_deg $margin fc_hz [expr {10 ** $log_crossover}]]
    if {$gain_margin ne ""} {
        dict set figures gm_db $gain_margin
    }
    dict set figures t0_db [lindex $gain_db 0]
    return $figures
}

# Where the phase never falls to -180 degrees margins gives no gain margin, which is
# reported in words.
proc measure::tian {args} {
    set options [parse tian $args {} 2]
    set figures [margins {*}[loop_gain {*}[dict get $options files]]]
    if {![dict exists $figures gm_db]} {
        puts "gm_db: no phase crossing"
    }
    return $figures
}

# COMMAND LINE

proc measure::main {arguments} {
    set commands {loadstep startup plateaus tian}
    set command [lindex $arguments 0]
    if {$command ni $commands} {
        fail "usage: measure.tcl [join $commands |] ?options? FILE..."
    }
    # Print rounding noise as 0, because a figure such as 7e-11 mV reads as a
    # missing unit prefix.
    dict for {name value} [$command {*}[lrange $arguments 1 end]] {
        if {abs($value) < 1e-6} {
            set value 0
        }
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $::argv} message details]} {
        puts stderr "Error: $message"
        if {[dict get $details -errorcode] ne "MEASURE"} {
            puts stderr [dict get $details -errorinfo]
        }
        exit 1
    }
}
