#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here fitlib.tcl]
source [file join [file dirname $here] benches measure.tcl]

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fit::fail "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

# A wrdata file as a dict of columns by vector name, the scale first.
proc table {path} {
    set data [measure::read_table $path {2 3 4 5 6 7}]
    set result [dict create]
    foreach name [dict get $data names] values [dict get $data columns] {
        dict set result $name $values
    }
    return $result
}

proc column {table name} {
    if {![dict exists $table $name]} {
        fit::fail "no column $name (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

proc times {table} {
    return [lindex [dict values $table] 0]
}

proc require {values names where} {
    foreach name $names {
        if {![dict exists $values $name]} {
            fit::fail "$where printed no $name"
        }
    }
}

set dir [env_value SIGNOFF_DIR]
set vdd [env_value SIGNOFF_VDD]
set setup [spice::prepare $dir [env_value SIGNOFF_HEADER] [env_value SIGNOFF_NETLIST]]
set vref 0.6
set params [dict create]

# OPERATING POINT
set op [spice::run $setup op op {}]
require $op {iq_a vout0 vin0 gate0 vc0 vfb0 vs0 vp0 vg0 vrefi0} op
set point [dict create vdd $vdd vref $vref]
foreach name {vout0 gate0 vc0 vfb0 vs0 vp0 vg0} {
    dict set point $name [dict get $op $name]
}
dict set params IQ [expr {-[dict get $op iq_a]}]

# PASS ARRAY
# Both sweeps together, each point with its own source-drain voltage, so that the reverse
# term of the EKV form carries the array into the linear region at 20 mA.
set vsg {}
set vsd {}
set ip {}
foreach {name vout_pass} [list pass_high [dict get $op vout0] pass_low [expr {[dict get $op vout0] - 0.2}]] {
    spice::run $setup pass $name [dict merge $point [list vout_pass $vout_pass]]
    set data [table [file join $dir $name pass.dat]]
    foreach gate [column $data v(gate)] current [column $data i(vout)] {
        if {$current > 3e-5 && $current < 4e-2} {
            lappend vsg [expr {$vdd - $gate}]
            lappend vsd [expr {$vdd - $vout_pass}]
            lappend ip $current
        }
    }
}
set pass [fit::ekv_fit $vsg $ip -drain $vsd -floor 1e-5 -vt {0.2 1.0} -n {1.0 2.5}]
dict set params PASS_IS [dict get $pass scale]
dict set params PASS_VT [dict get $pass vt]
dict set params PASS_N [dict get $pass n]
puts "pass_fit_error_pct = [format %.3g [expr {100 * [dict get $pass rms]}]]"

# CONTROL STAGE
spice::run $setup fvf fvf $point
set fvf [table [file join $dir fvf fvf.dat]]
set off {}
set v_m1 {}
set i_m1 {}
foreach t [times $fvf] v [column $fvf vsg1] i [column $fvf i(vout)] {
    if {$t > 1.2e-6 && $v < 0.33} {
        lappend off [expr {-$i}]
    }
}
set draw [fit::mean $off]
dict set params VOUT_DRAW $draw
foreach t [times $fvf] v [column $fvf vsg1] i [column $fvf i(vout)] {
    if {$t > 1.2e-6 && $v >= 0.33 && $v <= 0.85} {
        lappend v_m1 $v
        lappend i_m1 [expr {-$i - $draw}]
    }
}
set m1 [fit::ekv_fit $v_m1 $i_m1 -floor 2e-6 -vt {0.0 1.0}]
dict set params M1_IS [dict get $m1 scale]
dict set params M1_VT [dict get $m1 vt]
dict set params M1_N [dict get $m1 n]
puts "m1_fit_error_pct = [format %.3g [expr {100 * [dict get $m1 rms]}]]"

# the release boost is what M1's own curve leaves unexplained above 0.85 V
set v_boost {}
set i_boost {}
foreach t [times $fvf] v [column $fvf vsg1] i [column $fvf i(vout)] {
    if {$t > 1.2e-6 && $v > 0.85} {
        set rest [expr {-$i - $draw - [fit::ekv [expr {$v - [dict get $m1 vt]}] [dict get $m1 scale] [dict get $m1 n]]}]
        lappend v_boost $v
        lappend i_boost [expr {max($rest, 1e-7)}]
    }
}
set boost [fit::ekv_fit $v_boost $i_boost -floor 5e-6 -vt {0.5 1.5}]
dict set params BOOST_IS [dict get $boost scale]
dict set params BOOST_VT [dict get $boost vt]
dict set params BOOST_N [dict get $boost n]

# GATE drive against M1's current: the mirror above the pull-down's knee, the pull-down below
set lines_im {}
set lines_ig {}
set all_im {}
set all_ig {}
foreach t [times $fvf] i [column $fvf i(vout)] g [column $fvf i(vg)] {
    if {$t < 1.2e-6} {
        continue
    }
    set current [expr {-$i - $draw}]
    lappend all_im $current
    lappend all_ig $g
    if {$current > 70e-6 && $current < 300e-6} {
        lappend lines_im $current
        lappend lines_ig $g
    }
}
lassign [fit::line $lines_im $lines_ig] mirror_k sink_bias
dict set params MIRROR_K $mirror_k
dict set params SINK_BIAS [expr {-$sink_bias}]
set short_im {}
set short_rest {}
foreach current $all_im g $all_ig {
    set rest [expr {$mirror_k * $current + $sink_bias - $g}]
    if {$rest > 3e-6 && $current > 2e-6 && $current < 60e-6} {
        lappend short_im $current
        lappend short_rest $rest
    }
}
lassign [fit::line $short_im $short_rest] slope intercept
dict set params PULLDOWN_GAIN [expr {-$slope}]
dict set params PULLDOWN_KNEE [expr {-$intercept / $slope}]

# the mirrors' delay: GATE current after a step of M1's Vsg, to 63 % of its change
spice::run $setup mirror mirror $point
set data [table [file join $dir mirror mirror.dat]]
dict set params MIRROR_TAU [expr {[fit::crossing_time [times $data] [column $data i(vg)] 2.001e-6 0.632] - 2.0005e-6}]

# SLEW SINK, ITS SOURCE BIAS AND THE CT2 MIRROR
set vs0 [dict get $op vs0]
set sink_v {}
set sink_u {}
set sink_i {}
foreach {name hold} [list sink_low $vs0 sink_high [expr {$vs0 + 0.15}]] {
    spice::run $setup sink_gate $name [dict merge $point [list vs_hold $hold]]
    set data [table [file join $dir $name sink_gate.dat]]
    foreach t [times $data] g1 [column $data v(g1)] i [column $data i(vs)] {
        if {$t > 1.2e-6} {
            lappend sink_v $g1
            lappend sink_u $hold
            lappend sink_i $i
        }
    }
}
set sink [fit::ekv_fit $sink_v $sink_i -body $sink_u -offset 1 -floor 5e-6 -vt {0.0 1.0}]
dict set params SINK_IS [dict get $sink scale]
dict set params SINK_VT [dict get $sink vt]
dict set params SINK_N [dict get $sink n]
dict set params SOURCE_BIAS [expr {-[dict get $sink offset]}]
puts "sink_dc_fit_error_pct = [format %.3g [expr {100 * [dict get $sink rms]}]]"

spice::run $setup sink_mirror sink_mirror $point
set data [table [file join $dir sink_mirror sink_mirror.dat]]
set mirror_v {}
set mirror_i {}
set lift_max 0.0
foreach t [times $data] p [column $data v(p)] i [column $data i(vp)] g1 [column $data v(g1)] {
    if {$t < 1.2e-6} {
        continue
    }
    lappend mirror_v [expr {$vdd - $p}]
    lappend mirror_i $i
    set lift_max [expr {max($lift_max, $g1)}]
}
set mirror [fit::ekv_fit $mirror_v $mirror_i -offset 1 -floor 3e-6 -vt {0.0 1.2}]
dict set params SLEW_MIRROR_IS [dict get $mirror scale]
dict set params SLEW_MIRROR_VT [dict get $mirror vt]
dict set params SLEW_MIRROR_N [dict get $mirror n]
dict set params SLEW_MIRROR_BIAS [expr {-[dict get $mirror offset]}]

# G1's load against its current. XMT3 (three diode units) sources into G1 and the replica
# XMB4 sinks two units' worth, through a gate filter of about 100 ns. In this slow sweep the
# filter follows, so G1 gets I0 + 1 x the diode's change; in a dip it holds, and G1 gets
# I0 + 3 x the change, which is the model's LIFT_RATIO.
set best {}
for {set step 1} {$step <= 40} {incr step} {
    set standing [expr {$step * 1e-6}]
    set columns {{} {} {}}
    set ys {}
    foreach t [times $data] i [column $data i(vp)] g1 [column $data v(g1)] {
        set current [expr {$standing + $i}]
        if {$t < 1.2e-6 || $current < 0.5e-6 || $g1 > 0.9 * $lift_max} {
            continue
        }
        lset columns 0 end+1 1.0
        lset columns 1 end+1 [expr {log($current / 1e-6)}]
        lset columns 2 end+1 $current
        lappend ys $g1
    }
    if {[llength $ys] < 10 || [catch {fit::least_squares $columns $ys} coefficients]} {
        continue
    }
    set error 0.0
    foreach a [lindex $columns 1] b [lindex $columns 2] y $ys {
        lassign $coefficients b0 b1 r
        set error [expr {$error + ($b0 + $b1 * $a + $r * $b - $y) ** 2}]
    }
    if {![llength $best] || $error < [lindex $best 0]} {
        set best [list $error $standing {*}$coefficients]
    }
}
if {![llength $best]} {
    fit::fail "the gate lift could not be fitted"
}
lassign $best error standing b0 b1 r
dict set params LIFT_I0 $standing
dict set params LIFT_RATIO 3.0
dict set params LIFT_B0 $b0
dict set params LIFT_B1 $b1
dict set params LIFT_R $r
dict set params LIFT_MAX $lift_max

# NODE CAPACITANCES
set caps [spice::run $setup ac ac $point]
require $caps {c_vout_vout c_vout_gate c_vout_s c_vout_p c_gate_gate c_s_s c_p_p} ac
set miller [expr {-[dict get $caps c_vout_gate]}]
set ct1 [expr {-[dict get $caps c_vout_s]}]
set ct2 [expr {-[dict get $caps c_vout_p]}]
dict set params C_MILLER $miller
dict set params C_GATE [expr {[dict get $caps c_gate_gate] - $miller}]
dict set params C_OUT [expr {[dict get $caps c_vout_vout] - $miller - $ct1 - $ct2}]
dict set params CT1 $ct1
dict set params CT2 $ct2
dict set params CS [expr {[dict get $caps c_s_s] - $ct1}]
dict set params CP [expr {[dict get $caps c_p_p] - $ct2}]

# BOOST AMPLIFIER
spice::run $setup amp amp $point
set amp [table [file join $dir amp amp.dat]]
set t_amp [times $amp]
set vc_amp [column $amp v(vc)]
set vc_before [fit::mean [fit::window $amp v(vc) 2.8e-6 2.95e-6]]
set vc_small [fit::mean [fit::window $amp v(vc) 3.85e-6 3.98e-6]]
set gain [expr {($vc_small - $vc_before) / 0.004}]
dict set params AMP_GAIN $gain
dict set params AMP_OFFSET [expr {[dict get $op vout0] - [dict get $op vc0] + $gain * ([dict get $op vrefi0] - [dict get $op vfb0])}]
set small_t {}
set small_v {}
foreach t $t_amp v $vc_amp {
    if {$t >= 2.9e-6 && $t <= 3.98e-6} {
        lappend small_t $t
        lappend small_v $v
    }
}
dict set params AMP_TAU [expr {[fit::crossing_time $small_t $small_v 3.01e-6 0.632] - 3.01e-6}]
dict set params AMP_SLEW_UP [fit::steepest $t_amp $vc_amp 5.0e-6 5.4e-6 1 5e-9]
dict set params AMP_SLEW_DOWN [fit::steepest $t_amp $vc_amp 5.5e-6 5.9e-6 -1 5e-9]
# The release kick from VOUT into the pair's diode is one-sided: a falling VOUT can only cut
# XMNO off, a rising one turns it hard on. Each sense is the share of a 100 mV, 10 ns VOUT
# step seen at VC by the end of the step.
set vc_before_fall [fit::mean [fit::window $amp v(vc) 6.45e-6 6.5e-6]]
set vc_after_fall [fit::mean [fit::window $amp v(vc) 6.509e-6 6.511e-6]]
dict set params AMP_KICK_DOWN [expr {($vc_after_fall - $vc_before_fall) / -0.1}]
set vc_before_rise [fit::mean [fit::window $amp v(vc) 6.95e-6 7.0e-6]]
set vc_after_rise [fit::mean [fit::window $amp v(vc) 7.009e-6 7.011e-6]]
dict set params AMP_KICK_UP [expr {($vc_after_rise - $vc_before_rise) / 0.1}]

# DIVIDER AND TRIM
set ratios {}
foreach code {8 0 15} {
    set values [spice::run $setup divider div$code [dict merge $point [list trim $code]]]
    require $values {vfb_v idiv_a} divider
    dict set ratios $code [expr {[dict get $values vfb_v] / [dict get $op vout0]}]
    if {$code == 8} {
        dict set params DIV_R [expr {[dict get $op vout0] / -[dict get $values idiv_a]}]
    }
}
set ratio8 [dict get $ratios 8]
dict set params DIV_RATIO $ratio8
set step_high [expr {($ratio8 / [dict get $ratios 15] - 1.0) / 7.0}]
set step_low [expr {($ratio8 / [dict get $ratios 0] - 1.0) / -8.0}]
dict set params TRIM_STEP [expr {($step_high + $step_low) / 2.0}]

# SOFT START AND BIAS
spice::run $setup startup startup $point
set start [table [file join $dir startup startup.dat]]
dict set params SOFT_START_TAU [expr {[fit::crossing_time [times $start] [column $start v(xdut.xcore.xamp_vrefi)] 1.001e-6 0.632] - 1.001e-6}]
dict set params BIAS_TAU [expr {[fit::crossing_time [times $start] [column $start v(xdut.xcore.vbn)] 1.001e-6 0.632] - 1.001e-6}]

# ICARUS

proc icarus {dir name text} {
    set source [file join $dir $name.sv]
    files::write $source $text
    set model [file join $::here flareg_model.sv]
    if {[catch {exec iverilog -g2012 -o [file join $dir $name.vvp] $model $source 2>@1} message]} {
        fit::fail "iverilog on $name: $message"
    }
    set cwd [pwd]
    cd $dir
    set status [catch {exec vvp -n $name.vvp 2>@1} message]
    cd $cwd
    if {$status} {
        fit::fail "vvp on $name: $message"
    }
    return $message
}

proc overrides {params names {renames {}}} {
    set items {}
    foreach name $names {
        set key [expr {[dict exists $renames $name] ? [dict get $renames $name] : $name}]
        lappend items ".$name\([dict get $params $key])"
    }
    return "#([join $items {, }])"
}

set sink_names {CT1 CS CT2 CP SINK_IS SINK_VT SINK_N SOURCE_BIAS MIRROR_IS MIRROR_VT MIRROR_N
    MIRROR_BIAS LIFT_I0 LIFT_RATIO LIFT_B0 LIFT_B1 LIFT_R LIFT_MAX LIFT_TAU}
set sink_renames {MIRROR_IS SLEW_MIRROR_IS MIRROR_VT SLEW_MIRROR_VT MIRROR_N SLEW_MIRROR_N
    MIRROR_BIAS SLEW_MIRROR_BIAS}

# SLEW SINK UNDER A RAMP
# The transistors' sink is GATE's current change less the Miller capacitor's share. The
# model's sink runs from the same state, under the same ramp, once for each trial G1 time
# constant; two rates fit it and a third checks it.
set lift_taus {0.5e-9 1e-9 1.5e-9 2e-9 3e-9 4e-9 5e-9 6e-9 8e-9 10e-9 13e-9 16e-9 20e-9 25e-9 30e-9}
set ramp_drop 0.1
set ramp_errors [dict create]
foreach {role rate} {fit 4e6 check 8e6 fit 16e6} {
    set name [format ramp%d [expr {int($rate / 1e6)}]]
    spice::run $setup ramp $name [dict merge $point [list ramp_v $ramp_drop ramp_rate $rate]]
    set data [table [file join $dir $name ramp.dat]]
    set t_ramp [times $data]
    set vout_ramp [column $data v(vout)]
    set gate_current [column $data i(vg)]
    set start_t [lindex $t_ramp 0]
    set measured {}
    set previous {}
    foreach t $t_ramp v $vout_ramp i $gate_current {
        if {$previous eq ""} {
            set slope 0.0
        } else {
            lassign $previous t_last v_last
            set slope [expr {$t > $t_last ? ($v - $v_last) / ($t - $t_last) : 0.0}]
        }
        set previous [list $t $v]
        lappend measured [expr {-$i + $miller * $slope}]
    }
    set base [lindex $measured 0]
    set measured_delta {}
    foreach value $measured {
        lappend measured_delta [expr {$value - $base}]
    }

    set text "`timescale 1ps / 1fs\nmodule $name;\n"
    append text "    localparam real STEP = 10e-12;\n    real vout, dvout, t;\n    integer fd, k;\n"
    set k 0
    foreach tau $lift_taus {
        dict set params LIFT_TAU $tau
        append text "    flareg_slew_sink [overrides $params $sink_names $sink_renames] sink$k ();\n"
        incr k
    }
    append text "    initial begin\n"
    for {set k 0} {$k < [llength $lift_taus]} {incr k} {
        append text "        sink$k.hold([lindex [column $data v(s)] 0], [lindex [column $data v(p)] 0], [lindex [column $data v(g1)] 0]);\n"
    }
    append text "        fd = \$fopen(\"$name.txt\", \"w\");\n"
    append text "        for (k = 0; k < [expr {int((2.15e-6 - $start_t) / 10e-12)}]; k = k + 1) begin\n"
    append text "            t = $start_t + k * STEP;\n"
    append text "            vout = t < 2e-6 ? [dict get $op vout0] : [dict get $op vout0] - $rate * (t - 2e-6);\n"
    append text "            if (vout < [dict get $op vout0] - $ramp_drop) vout = [dict get $op vout0] - $ramp_drop;\n"
    append text "            dvout = (t >= 2e-6 && vout > [dict get $op vout0] - $ramp_drop) ? -$rate : 0.0;\n"
    set outputs {}
    for {set j 0} {$j < [llength $lift_taus]} {incr j} {
        append text "            sink$j.evaluate($vdd);\n            sink$j.advance(dvout, STEP);\n"
        lappend outputs "sink$j.isink"
    }
    append text "            if (k % 10 == 0) \$fdisplay(fd, \"%g [lrepeat [llength $lift_taus] %g]\", t, [join $outputs {, }]);\n"
    append text "        end\n        \$fclose(fd);\n        \$finish;\n    end\nendmodule\n"
    icarus $dir $name $text

    set model_t {}
    set model_i {}
    set channel [open [file join $dir $name.txt]]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == [llength $lift_taus] + 1} {
            lappend model_t [lindex $line 0]
            lappend model_i [lrange $line 1 end]
        }
    }
    close $channel
    set peak [expr {max([measure::maximum $measured_delta], 1e-9)}]
    dict set ramp_peaks $name $peak
    for {set j 0} {$j < [llength $lift_taus]} {incr j} {
        set column_j {}
        foreach row $model_i {
            lappend column_j [lindex $row $j]
        }
        set base_j [lindex $column_j 0]
        set sum 0.0
        set count 0
        foreach t $t_ramp value $measured_delta {
            if {$t < 2e-6 || $t > 2e-6 + $ramp_drop / $rate + 40e-9} {
                continue
            }
            set model_value [expr {[measure::interpolate $model_t $column_j $t] - $base_j}]
            set sum [expr {$sum + ($model_value - $value) ** 2}]
            incr count
        }
        dict lappend ramp_errors $role$j [expr {sqrt($sum / $count) / $peak}]
    }
}
set fit_errors {}
for {set j 0} {$j < [llength $lift_taus]} {incr j} {
    lappend fit_errors [fit::mean [dict get $ramp_errors fit$j]]
}
set choice [fit::lowest $fit_errors]
set fit_error [lindex $fit_errors $choice]
dict set params LIFT_TAU [lindex $lift_taus $choice]
puts "sink_fit_error_pct = [expr {100 * $fit_error}]"
puts "sink_check_error_pct = [expr {100 * [lindex [dict get $ramp_errors check$choice] 0]}]"
foreach {name peak} $ramp_peaks {
    puts "${name}_sink_peak_ma = [expr {1e3 * $peak}]"
}

# LOAD STEP, TRANSISTORS
spice::run $setup loadstep loadstep $point
set transistor [measure::loadstep [file join $dir loadstep loadstep.dat] -rise 3e-6 -fall 6e-6]

# LOAD STEP, MODEL
# The model starts at the transistors' operating point and settles for 2 us before the same
# load step, so that both are measured alike.
set model_names {STEP R_SUPPLY C_LOAD PASS_IS PASS_VT PASS_N C_GATE C_MILLER C_OUT
    M1_IS M1_VT M1_N BOOST_IS BOOST_VT BOOST_N MIRROR_K SINK_BIAS PULLDOWN_GAIN PULLDOWN_KNEE
    VOUT_DRAW AMP_GAIN AMP_OFFSET AMP_TAU AMP_SLEW_UP AMP_SLEW_DOWN AMP_KICK_UP AMP_KICK_DOWN
    CT1 CS CT2 CP MIRROR_TAU
    SINK_IS SINK_VT SINK_N SOURCE_BIAS SLEW_MIRROR_IS SLEW_MIRROR_VT SLEW_MIRROR_N
    SLEW_MIRROR_BIAS LIFT_I0 LIFT_RATIO LIFT_B0 LIFT_B1 LIFT_R LIFT_MAX LIFT_TAU DIV_RATIO
    TRIM_STEP DIV_R SOFT_START_TAU BIAS_TAU IQ}
dict set params STEP 10e-12
dict set params R_SUPPLY 1.0
dict set params C_LOAD 200e-12
set i_standing [fit::ekv [expr {[dict get $op vout0] - [dict get $op vc0] - [dict get $params M1_VT]}] [dict get $params M1_IS] [dict get $params M1_N]]
set text "`timescale 1ps / 1fs\nmodule model_loadstep;\n"
append text "    real vdd = $vdd, vref = $vref, iload = 1e-3, vin, vout, vgate, vc, iq, ipass, t;\n"
append text "    logic en = 1'b1;\n    logic \[3:0\] trim = 4'd8;\n    integer fd;\n"
append text "    flareg_model [overrides $params $model_names] dut (.*);\n"
append text "    initial begin\n"
append text "        dut.vout = [dict get $op vout0];\n        dut.vgate = [dict get $op gate0];\n"
append text "        dut.vc = [dict get $op vc0];\n        dut.vin = [dict get $op vin0];\n"
append text "        dut.bias = 1.0;\n        dut.vref_soft = $vref;\n"
append text "        dut.i_pull = [expr {[dict get $params MIRROR_K] * $i_standing}];\n"
append text "        dut.sink.hold([dict get $op vs0], [dict get $op vp0], [dict get $op vg0]);\n"
append text "        fd = \$fopen(\"model_loadstep.dat\", \"w\");\n"
append text "        \$fdisplay(fd, \"time v(vout)\");\n"
append text "        for (t = 0.0; t < 7e-6; t = t + 0.5e-9) begin\n"
append text "            if (t >= 2e-6 && t < 2.02e-6) iload = 1e-3 + 19e-3 * (t - 2e-6) / 20e-9;\n"
append text "            else if (t >= 2.02e-6 && t < 5e-6) iload = 20e-3;\n"
append text "            else if (t >= 5e-6 && t < 5.02e-6) iload = 20e-3 - 19e-3 * (t - 5e-6) / 20e-9;\n"
append text "            else iload = 1e-3;\n"
append text "            \$fdisplay(fd, \"%.6e %.9e\", t, vout);\n"
append text "            #500;\n        end\n        \$fclose(fd);\n        \$finish;\n    end\nendmodule\n"
icarus $dir model_loadstep $text
set model [measure::loadstep [file join $dir model_loadstep.dat] -rise 2e-6 -fall 5e-6]

dict for {name value} $transistor {
    puts "transistor_$name = [format %.4g $value]"
}
dict for {name value} $model {
    puts "model_$name = [format %.4g $value]"
}
puts "undershoot_error_mv = [format %.4g [expr {abs([dict get $model undershoot_mv] - [dict get $transistor undershoot_mv])}]]"
puts "overshoot_error_mv = [format %.4g [expr {abs([dict get $model overshoot_mv] - [dict get $transistor overshoot_mv])}]]"

# PARAMETERS
# Printed in the units a designer reads them in; params.txt keeps them in SI for the model.
set fh [open [file join $dir params.txt] w]
dict for {name value} $params {
    puts $fh "$name $value"
}
close $fh
proc unit_of {name} {
    switch -glob -- $name {
        C_* - CT? - CS - CP { return {pf 1e12} }
        *_TAU - STEP { return {ns 1e9} }
        *_IS - *_BIAS - *_KNEE - IQ - VOUT_DRAW - LIFT_I0 { return {ua 1e6} }
        *_VT - AMP_OFFSET - LIFT_B0 - LIFT_B1 - LIFT_MAX { return {v 1} }
        *_SLEW_* { return {v_per_us 1e-6} }
        LIFT_R - DIV_R - R_SUPPLY { return {kohm 1e-3} }
        default { return {{} 1} }
    }
}
dict for {name value} $params {
    lassign [unit_of $name] unit scale
    set label param_[string tolower $name]
    if {$unit ne ""} {
        append label _$unit
    }
    puts "$label = [format %.5g [expr {$value * $scale}]]"
}
