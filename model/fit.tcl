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
require $op {iq_a ipass_noload_a vout0 vin0 gate0 vc0 vfb0 vs0 vp0 vg0 vrefi0} op
set point [dict create vdd $vdd vref $vref]
foreach name {vout0 gate0 vc0 vfb0 vs0 vp0 vg0} {
    dict set point $name [dict get $op $name]
}
# The pass array's share of the supply current feeds VOUT's own draws, which the model counts
# at VOUT, so the core's share is the rest.
set iq_transistor [expr {-[dict get $op iq_a]}]
dict set params I_CORE [expr {$iq_transistor - [dict get $op ipass_noload_a]}]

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
set vsg_sweep {}
set m1_sweep {}
set gate_sweep {}
foreach t [times $fvf] v [column $fvf vsg1] i [column $fvf i(vout)] g [column $fvf i(vg)] {
    if {$t > 1.2e-6} {
        lappend vsg_sweep $v
        lappend m1_sweep [expr {-$i - $draw}]
        lappend gate_sweep $g
    }
}
set vsg_op [expr {[dict get $op vout0] - [dict get $op vc0]}]
set m1_transistor [measure::interpolate $vsg_sweep $m1_sweep $vsg_op]
set gate_op [measure::interpolate $vsg_sweep $gate_sweep $vsg_op]
dict set params M1_IS [dict get $m1 scale]
dict set params M1_N [dict get $m1 n]
puts "m1_fit_error_pct = [format %.3g [expr {100 * [dict get $m1 rms]}]]"

# M1's threshold is moved so that the curve passes through the operating point, where the DC
# output is decided; the sweep sets its scale and slope. It is placed again below, once the
# boost's share there is known.
proc m1_threshold {current} {
    global m1 vsg_op
    if {$current <= 0.0} {
        fit::fail "M1 would carry [format %.3g $current] A at the operating point"
    }
    set root_x [expr {sqrt($current / [dict get $m1 scale])}]
    set overdrive [expr {2.0 * [dict get $m1 n] * $fit::thermal * ($root_x > 40.0 ? $root_x : log(exp($root_x) - 1.0))}]
    return [expr {$vsg_op - $overdrive}]
}
dict set params M1_VT [m1_threshold $m1_transistor]

# the release boost is what M1's own curve leaves unexplained above 0.85 V
set v_boost {}
set i_boost {}
foreach t [times $fvf] v [column $fvf vsg1] i [column $fvf i(vout)] {
    if {$t > 1.2e-6 && $v > 0.85} {
        set rest [expr {-$i - $draw - [fit::ekv [expr {$v - [dict get $params M1_VT]}] [dict get $m1 scale] [dict get $m1 n]]}]
        lappend v_boost $v
        lappend i_boost [expr {max($rest, 1e-7)}]
    }
}
set boost [fit::ekv_fit $v_boost $i_boost -floor 5e-6 -vt {0.5 1.5}]
dict set params BOOST_IS [dict get $boost scale]
dict set params BOOST_VT [dict get $boost vt]
dict set params BOOST_N [dict get $boost n]

# At ss_hot the boost's fit carries 22 uA at the operating point, which left the model's output
# 4 mV low until M1 was placed with it.
set boost_op [fit::ekv [expr {$vsg_op - [dict get $boost vt]}] [dict get $boost scale] [dict get $boost n]]
dict set params M1_VT [m1_threshold [expr {$m1_transistor - $boost_op}]]
puts "m1_vt_shift_mv = [format %.3g [expr {1e3 * ([dict get $params M1_VT] - [dict get $m1 vt])}]]"
puts "boost_at_op_ua = [format %.3g [expr {1e6 * $boost_op}]]"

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

# Ib is placed so that GATE's current is the sweep's own at the operating point's M1 current.
# The mirror's line from above 70 uA bends below it, and extrapolated it left M1 5 uA short at
# 1 mA. The sweep ran with the slew block at its standing point, so its GATE sink holds the
# slew sink's standing current as well. The model draws that through its own sink, so it is
# taken out of Ib here.
set standing_sink [expr {[dict get $params SOURCE_BIAS] * (1.0 - exp(-$vs0 / $fit::thermal))}]
set shortfall [expr {[dict get $params PULLDOWN_KNEE] - $m1_transistor}]
set low_op [expr {[dict get $params PULLDOWN_GAIN] * 1e-6 * log(1.0 + exp(min($shortfall / 1e-6, 40.0)))}]
dict set params SINK_BIAS [expr {$mirror_k * $m1_transistor - $gate_op - $low_op - $standing_sink}]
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

# G1'S LOAD AND THE LIFT RATIO
# With P at VIN the mirror and its replica sink are off, so the source on G1 carries G1's own
# load (XRG and the diode XMT4) alone. LIFT_I0 is that load at the operating point's G1.
spice::run $setup lift_load lift_load $point
set data [table [file join $dir lift_load lift_load.dat]]
set columns {{} {} {}}
set lift_v {}
set lift_i {}
set lift_fit_v {}
foreach t [times $data] g1 [column $data v(g1)] current [column $data iload_g1] {
    if {$t < 1.2e-6} {
        continue
    }
    lappend lift_v $g1
    lappend lift_i $current
    if {$current > 0.5e-6 && $g1 < 0.9 * $lift_max} {
        lset columns 0 end+1 1.0
        lset columns 1 end+1 [expr {log($current / 1e-6)}]
        lset columns 2 end+1 $current
        lappend lift_fit_v $g1
    }
}
if {[llength [lindex $columns 0]] < 10} {
    fit::fail "G1's load has [llength [lindex $columns 0]] points above 0.5 uA"
}
lassign [fit::least_squares $columns $lift_fit_v] b0 b1 r
dict set params LIFT_I0 [measure::interpolate $lift_v $lift_i [dict get $op vg0]]
dict set params LIFT_B0 $b0
dict set params LIFT_B1 $b1
dict set params LIFT_R $r
dict set params LIFT_MAX $lift_max

# A fast step of P reaches G1 through XMT3's three units at once, and through the replica's
# two only after its 100 ns gate filter. The model holds the filter, so LIFT_RATIO is the
# ratio of the two current changes 1 to 3 ns after the step.
spice::run $setup lift_step lift_step $point
set data [table [file join $dir lift_step lift_step.dat]]
set g1_base [fit::mean [fit::window $data i(vg1) 1.96e-6 1.999e-6]]
set p_base [fit::mean [fit::window $data i(vp) 1.96e-6 1.999e-6]]
set p_step [expr {[fit::mean [fit::window $data i(vp) 2.5e-6 2.6e-6]] - $p_base}]
set g1_step [expr {[fit::mean [fit::window $data i(vg1) 2.002e-6 2.004e-6]] - $g1_base}]
dict set params LIFT_RATIO [expr {$g1_step / $p_step}]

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

# The start-up circuit turns the beta multiplier on within about 10 mV of VIN, so BIAS_VIN is
# the VIN at which the core's current first reaches a fifth of its full-supply value under a
# slow ramp. BIAS_WIDTH stays at 10 mV, which keeps the model's start smooth.
spice::run $setup supply supply $point
set data [table [file join $dir supply supply.dat]]
set core_full [lindex [column $data icore] end]
set bias_vin {}
foreach v [column $data v(vin)] current [column $data icore] {
    if {$current >= 0.2 * $core_full} {
        set bias_vin $v
        break
    }
}
if {$bias_vin eq ""} {
    fit::fail "the core's current never reaches a fifth of its full-supply value"
}
dict set params BIAS_VIN $bias_vin
dict set params BIAS_WIDTH 0.01

# OFF STATE
# The pass array's leakage with its gate at VIN, at VOUT = 0 and at the regulated output, sets
# its growth with the source-drain voltage. The discharge switch is what DISCH adds to the
# disabled output's current, at 0.1 V and at the regulated output: a resistance that saturates.
set leak [spice::run $setup pass_leak pass_leak $point]
require $leak {leak_zero_a leak_high_a} pass_leak
set vds_high [expr {$vdd - [dict get $op vout0]}]
set leak_zero [dict get $leak leak_zero_a]
set leak_high [dict get $leak leak_high_a]
if {$leak_high <= 0.0 || $leak_zero <= $leak_high} {
    fit::fail "pass leakage $leak_zero A at 0 V against $leak_high A at [dict get $op vout0] V"
}
set leak_v [expr {($vdd - $vds_high) / log($leak_zero / $leak_high)}]
dict set params PASS_LEAK_V $leak_v
dict set params PASS_LEAK [expr {$leak_zero / exp($vdd / $leak_v) / (1.0 - exp(-$vdd / $fit::thermal))}]

set hold [spice::run $setup offstate hold [dict merge $point {disch 0}]]
set discharge [spice::run $setup offstate discharge [dict merge $point {disch 1}]]
require $hold {i_low_a i_high_a} offstate
require $discharge {i_low_a i_high_a} offstate
set low_v 0.1
set high_v [dict get $op vout0]
set low_r [expr {$low_v / ([dict get $hold i_low_a] - [dict get $discharge i_low_a])}]
set high_r [expr {$high_v / ([dict get $hold i_high_a] - [dict get $discharge i_high_a])}]
if {$low_r <= 0.0 || $high_r <= $low_r} {
    fit::fail "discharge switch at $low_r ohm at $low_v V and $high_r ohm at $high_v V"
}
set r_disch [expr {$low_r - $low_v * ($high_r - $low_r) / ($high_v - $low_v)}]
dict set params R_DISCH $r_disch
dict set params V_DISCH [expr {$r_disch * ($high_v - $low_v) / ($high_r - $low_r)}]
puts "disch_r_low_ohm = [format %.4g $low_r]"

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
        append text "            sink$j.evaluate($vdd, 1.0);\n            sink$j.advance(dvout, STEP, $vdd);\n"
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

# PARAMETER FILE
# The fit as a macro of parameter overrides for flareg_model, which make model copies to
# model/params. The integration step, the supply feed and the load capacitor are the user's.
set corner [env_value SIGNOFF_CORNER]
set fitted_names {PASS_IS PASS_VT PASS_N PASS_LEAK PASS_LEAK_V C_GATE C_MILLER C_OUT
    M1_IS M1_VT M1_N BOOST_IS BOOST_VT BOOST_N MIRROR_K MIRROR_TAU SINK_BIAS PULLDOWN_GAIN
    PULLDOWN_KNEE VOUT_DRAW AMP_GAIN AMP_OFFSET AMP_TAU AMP_SLEW_UP AMP_SLEW_DOWN AMP_KICK_UP
    AMP_KICK_DOWN CT1 CS CT2 CP SINK_IS SINK_VT SINK_N SOURCE_BIAS SLEW_MIRROR_IS SLEW_MIRROR_VT
    SLEW_MIRROR_N SLEW_MIRROR_BIAS LIFT_I0 LIFT_RATIO LIFT_B0 LIFT_B1 LIFT_R LIFT_MAX LIFT_TAU
    DIV_RATIO TRIM_STEP DIV_R SOFT_START_TAU BIAS_TAU BIAS_VIN BIAS_WIDTH I_CORE R_DISCH V_DISCH}
set items {}
foreach name $fitted_names {
    lappend items "    .$name\([format %.6g [dict get $params $name]])"
}
set params_file [file join $dir params.svh]
files::write $params_file "// Generated by model/fit.tcl from the extracted core at $corner, vdd $vdd V.\n`define FLAREG_MODEL_PARAMS \\\n[join $items ", \\\n"]\n"

# Compile the parameter file, the model and a top, and run it in the run folder.
proc simulate {dir name top {plusargs {}}} {
    set model [file join $::here flareg_model.sv]
    set program [file join $dir $name.vvp]
    if {[catch {exec iverilog -g2012 -Wno-timescale -o $program $::params_file $model $top 2>@1} message]} {
        fit::fail "iverilog on $name: $message"
    }
    set cwd [pwd]
    cd $dir
    set status [catch {exec vvp -n $program {*}$plusargs 2>@1} message]
    cd $cwd
    if {$status} {
        fit::fail "vvp on $name: $message"
    }
    set values {}
    foreach line [split $message \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return [list $message $values]
}

# A top that starts the model at the transistors' operating point at 1 mA. The mirror's
# current starts at M1's own at that point.
proc model_top {name body {step 10e-12} {load 1e-3}} {
    global op params vdd vref
    set standing [fit::ekv [expr {[dict get $op vout0] - [dict get $op vc0] - [dict get $params M1_VT]}] \
        [dict get $params M1_IS] [dict get $params M1_N]]
    set text "`timescale 1ps / 1fs\nmodule $name;\n"
    append text "    real vdd = $vdd, vref = $vref, iload = $load, vin, vout, vgate, vc, iq, ipass, t, sum;\n"
    append text "    logic en = 1'b1;\n    logic disch = 1'b1;\n    logic \[3:0\] trim = 4'd8;\n    integer fd, k;\n"
    append text "    flareg_model #(`FLAREG_MODEL_PARAMS, .STEP($step), .R_SUPPLY(1.0), .C_LOAD(200e-12)) dut (.*);\n"
    append text "    initial begin\n"
    append text "        dut.v_out = [dict get $op vout0];\n        dut.v_gate = [dict get $op gate0];\n"
    append text "        dut.v_c = [dict get $op vc0];\n        dut.v_in = [dict get $op vin0];\n"
    append text "        dut.bias = 1.0;\n        dut.vref_soft = $vref;\n"
    append text "        dut.i_pull = [expr {[dict get $params MIRROR_K] * $standing}];\n"
    append text "        dut.sink.hold([dict get $op vs0], [dict get $op vp0], [dict get $op vg0]);\n"
    append text $body
    append text "        \$finish;\n    end\nendmodule\n"
    set path [file join $::dir $name.sv]
    files::write $path $text
    return $path
}

# LOAD STEP, MODEL
# The model settles for 2 us before the same load step, so that both are measured alike.
set top [model_top model_loadstep {
        fd = $fopen("model_loadstep.dat", "w");
        $fdisplay(fd, "time v(vout)");
        for (t = 0.0; t < 7e-6; t = t + 0.5e-9) begin
            if (t >= 2e-6 && t < 2.02e-6) iload = 1e-3 + 19e-3 * (t - 2e-6) / 20e-9;
            else if (t >= 2.02e-6 && t < 5e-6) iload = 20e-3;
            else if (t >= 5e-6 && t < 5.02e-6) iload = 20e-3 - 19e-3 * (t - 5e-6) / 20e-9;
            else iload = 1e-3;
            $fdisplay(fd, "%.6e %.9e", t, vout);
            #500;
        end
        $fclose(fd);
}]
simulate $dir model_loadstep $top
set model [measure::loadstep [file join $dir model_loadstep.dat] -rise 2e-6 -fall 5e-6]

dict for {name value} $transistor {
    puts "transistor_$name = [format %.4g $value]"
}
dict for {name value} $model {
    puts "model_$name = [format %.4g $value]"
}
puts "undershoot_error_mv = [format %.4g [expr {abs([dict get $model undershoot_mv] - [dict get $transistor undershoot_mv])}]]"
puts "overshoot_error_mv = [format %.4g [expr {abs([dict get $model overshoot_mv] - [dict get $transistor overshoot_mv])}]]"

# DC AND SUPPLY CURRENT, MODEL
# Settled for 8 us at 1 mA and with no load, each mean over its last microsecond. The settled
# state does not depend on the step, so a longer one is taken.
set settle {
        #7000000;
        sum = 0.0;
        for (k = 0; k < 1000; k = k + 1) begin
            #1000 sum = sum + vout;
        end
        $display("vout_v = %.9f", sum / 1000.0);
        $display("m1_a = %.6e", dut.i_m1);
        $display("supply_a = %.6e", ipass + iq);
}
lassign [simulate $dir model_dc [model_top model_dc $settle 50e-12 1e-3]] output dc
lassign [simulate $dir model_noload [model_top model_noload $settle 50e-12 0.0]] output noload
require $dc {vout_v m1_a} model_dc
require $noload {supply_a} model_noload
puts "transistor_vout_v = [format %.6f [dict get $op vout0]]"
puts "model_vout_v = [format %.6f [dict get $dc vout_v]]"
puts "transistor_m1_ua = [format %.4g [expr {1e6 * $m1_transistor}]]"
puts "model_m1_ua = [format %.4g [expr {1e6 * [dict get $dc m1_a]}]]"
puts "dc_error_mv = [format %.4g [expr {1e3 * abs([dict get $dc vout_v] - [dict get $op vout0])}]]"

# the iq bench's own deck, for its figure beside the model's
set iq [spice::bench $setup iq.sp iq]
require $iq {iq_ua} iq
puts "transistor_iq_ua = [format %.4g [dict get $iq iq_ua]]"
puts "model_iq_ua = [format %.4g [expr {1e6 * [dict get $noload supply_a]}]]"

# BROWN-OUT, TRANSISTORS
set brownout [spice::bench $setup brownout.sp brownout]
require $brownout {vout_settled_v vout_dip_v vout_recovered_v} brownout
puts "transistor_brownout_vout_v = [format %.6f [dict get $brownout vout_recovered_v]]"

# MODEL CASES
# The model's own testbench with this fit, each case a run. Every output of every case must
# stay finite, and the brown-out's recovered VOUT is held against the transistors'.
set testbench [file join $here flareg_model_tb.sv]
set program [file join $dir model_cases.vvp]
if {[catch {exec iverilog -g2012 -Wno-timescale -P flareg_model_tb.VDD=$vdd -o $program $params_file \
        [file join $here flareg_model.sv] $testbench 2>@1} message]} {
    fit::fail "iverilog on the model's testbench: $message"
}
set failures 0
set nonfinite 0
set cases {}
foreach case {ramp low_supply brownout discharge hold unknown} {
    set status [catch {exec vvp -n $program +case=$case 2>@1} output]
    files::write [file join $dir case_$case.log] $output
    if {$status || ![regexp -line {^failures = (\d+)$} $output -> count] ||
            ![regexp -line {^nonfinite_outputs = (\d+)$} $output -> bad]} {
        fit::fail "model case $case stopped without its counts; see case_$case.log"
    }
    incr failures $count
    incr nonfinite $bad
    foreach line [split $output \n] {
        if {[regexp {^(\w+_v) = ([-+0-9.eE]+)$} $line -> key value]} {
            dict set cases $key $value
        }
    }
}
foreach key {settled_vout_v ramp_vout_v brownout_vout_v} {
    if {![dict exists $cases $key]} {
        fit::fail "the model's cases printed no $key"
    }
}
if {abs([dict get $cases ramp_vout_v] - [dict get $cases settled_vout_v]) > 0.03} {
    puts "FAIL  ramp: VOUT [dict get $cases ramp_vout_v] V after the supply ramp, [dict get $cases settled_vout_v] V after a plain start"
    incr failures
}
puts "model_brownout_vout_v = [format %.6f [dict get $cases brownout_vout_v]]"
puts "brownout_error_mv = [format %.4g [expr {1e3 * abs([dict get $cases brownout_vout_v] - [dict get $brownout vout_recovered_v])}]]"
puts "case_failures = $failures"
puts "nonfinite_outputs = $nonfinite"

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
        *_IS - *_BIAS - *_KNEE - I_CORE - VOUT_DRAW - LIFT_I0 - PASS_LEAK { return {ua 1e6} }
        *_VT - AMP_OFFSET - LIFT_B0 - LIFT_B1 - LIFT_MAX - *_V - BIAS_VIN - BIAS_WIDTH { return {v 1} }
        *_SLEW_* { return {v_per_us 1e-6} }
        LIFT_R - DIV_R - R_DISCH { return {kohm 1e-3} }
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
