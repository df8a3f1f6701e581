namespace eval fit {
    variable thermal 0.02585 ;# kT/q at 27 C, as the model takes it
}

proc fit::fail {message} {
    return -code error -errorcode MODEL $message
}

proc fit::check_lists {xs ys what} {
    if {[llength $xs] != [llength $ys]} {
        fail "$what: [llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < 3} {
        fail "$what: [llength $xs] points, at least 3 needed"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            fail "$what: \"$value\" is not a number"
        }
    }
}

# LEAST SQUARES

# Solve A x = b by elimination with partial pivoting; A is a list of rows.
proc fit::solve {matrix vector} {
    set size [llength $vector]
    # doubles throughout, because Tcl divides integers as integers
    set augmented {}
    for {set row 0} {$row < $size} {incr row} {
        set values {}
        foreach value [concat [lindex $matrix $row] [list [lindex $vector $row]]] {
            lappend values [expr {double($value)}]
        }
        lappend augmented $values
    }
    set matrix $augmented
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            fail "singular system"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Coefficients c minimising sum of w (y - sum c_j f_j)^2, for basis columns f_j.
proc fit::least_squares {columns ys {weights {}}} {
    set count [llength $ys]
    if {$weights eq ""} {
        set weights [lrepeat $count 1.0]
    }
    set size [llength $columns]
    set normal {}
    set right {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach a [lindex $columns $i] b [lindex $columns $j] w $weights {
                set sum [expr {$sum + $w * $a * $b}]
            }
            lappend row $sum
        }
        lappend normal $row
        set sum 0.0
        foreach a [lindex $columns $i] y $ys w $weights {
            set sum [expr {$sum + $w * $a * $y}]
        }
        lappend right $sum
    }
    return [solve $normal $right]
}

# Straight line through the points: slope, intercept.
proc fit::line {xs ys} {
    check_lists $xs $ys line
    lassign [least_squares [list $xs [lrepeat [llength $xs] 1.0]] $ys] slope intercept
    return [list $slope $intercept]
}

# EKV CHANNEL CURRENT

# i = scale ln(1 + exp(overdrive / (2 n UT)))^2, as the model writes it.
proc fit::ekv {overdrive scale slope} {
    variable thermal
    set x [expr {$overdrive / (2.0 * $slope * $thermal)}]
    if {$x > 40.0} {
        return [expr {$scale * $x * $x}]
    }
    return [expr {$scale * log(1.0 + exp($x)) ** 2}]
}

# Fit i = offset + ekv(v - vt - n u) - ekv(v - vt - n (u + d)), where u is a second control
# voltage (the source of the slew sink) and d the drain-source voltage of a device that can
# leave saturation (the pass array); both default to zero and infinity. vt and n come from a
# grid, refined twice around the best; scale and offset are linear at each point. The error is
# relative to max(|i - offset|, floor), so decades of current count alike.
proc fit::ekv_fit {vs is args} {
    set options [dict merge {-body {} -drain {} -offset 0 -floor 1e-6 -vt {0.0 1.2} -n {1.0 2.2}} $args]
    check_lists $vs $is ekv_fit
    set body [dict get $options -body]
    if {$body eq ""} {
        set body [lrepeat [llength $vs] 0.0]
    }
    set drain [dict get $options -drain]
    if {$drain eq ""} {
        set drain [lrepeat [llength $vs] {}]
    }
    set floor [dict get $options -floor]
    set with_offset [dict get $options -offset]
    lassign [dict get $options -vt] vt_low vt_high
    lassign [dict get $options -n] n_low n_high
    set weights {}
    foreach i $is {
        set scale_i [expr {max(abs($i), $floor)}]
        lappend weights [expr {1.0 / ($scale_i * $scale_i)}]
    }
    set best {}
    for {set pass 0} {$pass < 3} {incr pass} {
        set vt_step [expr {($vt_high - $vt_low) / 24.0}]
        set n_step [expr {($n_high - $n_low) / 12.0}]
        for {set a 0} {$a <= 24} {incr a} {
            set vt [expr {$vt_low + $a * $vt_step}]
            for {set b 0} {$b <= 12} {incr b} {
                set n [expr {$n_low + $b * $n_step}]
                set shape {}
                foreach v $vs u $body d $drain {
                    set value [ekv [expr {$v - $vt - $n * $u}] 1.0 $n]
                    if {$d ne ""} {
                        set value [expr {$value - [ekv [expr {$v - $vt - $n * ($u + $d)}] 1.0 $n]}]
                    }
                    lappend shape $value
                }
                if {$with_offset} {
                    set columns [list $shape [lrepeat [llength $vs] 1.0]]
                } else {
                    set columns [list $shape]
                }
                if {[catch {least_squares $columns $is $weights} coefficients]} {
                    continue
                }
                lassign $coefficients scale offset
                if {$offset eq ""} {
                    set offset 0.0
                }
                if {$scale <= 0} {
                    continue
                }
                set error 0.0
                foreach f $shape i $is w $weights {
                    set error [expr {$error + $w * ($scale * $f + $offset - $i) ** 2}]
                }
                if {![llength $best] || $error < [lindex $best 0]} {
                    set best [list $error $scale $vt $n $offset]
                }
            }
        }
        if {![llength $best]} {
            fail "ekv_fit: no grid point fits"
        }
        lassign $best error scale vt n
        set vt_low [expr {$vt - 2 * $vt_step}]
        set vt_high [expr {$vt + 2 * $vt_step}]
        set n_low [expr {max(0.5, $n - 2 * $n_step)}]
        set n_high [expr {$n + 2 * $n_step}]
    }
    lassign $best error scale vt n offset
    set rms [expr {sqrt($error / [llength $vs])}]
    return [dict create scale $scale vt $vt n $n offset $offset rms $rms]
}

# WAVEFORMS

# Points of a table (dict of columns, as measure::read_table gives) with the first column
# inside [low, high].
proc fit::window {table column low high} {
    set times [lindex [dict values $table] 0]
    set values [dict get $table $column]
    set result {}
    foreach t $times value $values {
        if {$t >= $low && $t <= $high} {
            lappend result $value
        }
    }
    if {![llength $result]} {
        fail "no points of $column between $low and $high"
    }
    return $result
}

proc fit::mean {values} {
    if {![llength $values]} {
        fail "mean of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Time at which a waveform first covers a share of its way from start to end after t0.
proc fit::crossing_time {times values t0 share} {
    set start {}
    foreach t $times value $values {
        if {$t >= $t0} {
            set start $value
            break
        }
    }
    if {$start eq ""} {
        fail "crossing_time: nothing after $t0"
    }
    set end [lindex $values end]
    set level [expr {$start + $share * ($end - $start)}]
    set previous_t {}
    set previous_v {}
    foreach t $times value $values {
        if {$t < $t0} {
            continue
        }
        if {$previous_t ne "" && ($previous_v - $level) * ($value - $level) <= 0 && $value != $previous_v} {
            return [expr {$previous_t + ($level - $previous_v) / ($value - $previous_v) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $value
    }
    fail "crossing_time: the waveform never covers [expr {$share * 100}]% of its step"
}

# Steepest rise (sign 1) or fall (sign -1) over a window, from differences spanning at least
# span seconds, which keeps one short time step from setting it.
proc fit::steepest {times values low high sign span} {
    set best {}
    set count [llength $times]
    set j 0
    for {set i 0} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t < $low || $t > $high} {
            continue
        }
        if {$j < $i} {
            set j $i
        }
        while {$j < $count && [lindex $times $j] - $t < $span} {
            incr j
        }
        if {$j >= $count || [lindex $times $j] > $high} {
            break
        }
        set slope [expr {$sign * ([lindex $values $j] - [lindex $values $i]) / ([lindex $times $j] - $t)}]
        if {$best eq "" || $slope > $best} {
            set best $slope
        }
    }
    if {$best eq ""} {
        fail "steepest: window $low to $high holds no span of $span s"
    }
    return $best
}

# Index of the least of a list, the first of equals.
proc fit::lowest {values} {
    if {![llength $values]} {
        fail "lowest of nothing"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] < [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}
