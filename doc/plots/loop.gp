# Usage: gnuplot -e "light='...'; medium='...'; heavy='...'" doc/plots/loop.gp (make plots does this)
# Each file is a table of doc/plots/loop_table.tcl: index 0 holds fc_hz, pm_deg, gm_db and t0_db,
# index 1 the sweep (frequency, gain in dB, phase in degrees).

array table[3] = [light, medium, heavy]
array load[3] = ["0.1 mA", "1 mA", "20 mA"]
array color[3] = ["#0060c0", "#008000", "#c04000"]
array fc[3]
array pm[3]

# MARGINS
# The tables are read before the output is opened, so that a missing or empty one stops
# gnuplot without overwriting the committed plot. gnuplot only warns about a missing file,
# and stats then leaves STATS_records undefined.
do for [k = 1:3] {
    undefine STATS_*
    stats table[k] index 1 using 1:3 nooutput
    if (!exists("STATS_records") || STATS_records < 2) {
        print sprintf("loop.gp: no sweep in %s", table[k])
        exit status 1
    }
    undefine STATS_*
    stats table[k] index 0 using 1 nooutput
    if (!exists("STATS_records") || STATS_records != 1) {
        print sprintf("loop.gp: no margins in %s", table[k])
        exit status 1
    }
    fc[k] = STATS_min
    stats table[k] index 0 using 2 nooutput
    pm[k] = STATS_min
}

mhz(f) = f < 1e7 ? sprintf("%.2f MHz", f / 1e6) : sprintf("%.0f MHz", f / 1e6)
entry(k) = sprintf("%s, f_c %s, PM %.1f deg", load[k], mhz(fc[k]), pm[k])

set terminal pngcairo size 640,400 font ",9"
set output "doc/plots/loop_tt.png"

set logscale x
set xrange [1e3:1e10]
set grid
set lmargin 9
set rmargin 2

set multiplot layout 2,1 title "Main loop gain, cut at GATE, tt (extracted core, make plots)"

# GAIN
set size 1,0.5
set origin 0,0.45
set bmargin 0.5
set format x ""
set ylabel "|T| (dB)"
set yrange [-60:70]
set ytics 20
set key top right
do for [k = 1:3] {
    set label k "" at fc[k], 0 point pt 7 ps 0.7 lc rgb color[k]
}
plot for [k = 1:3] table[k] index 1 using 1:2 with lines lw 2 lc rgb color[k] title entry(k)

# PHASE
# A dot marks each crossover. Its height above -180 degrees is the phase margin.
set size 1,0.45
set origin 0,0
set tmargin 0.5
set bmargin 3
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set yrange [-200:10]
set ytics 45
do for [k = 1:3] {
    set label k "" at fc[k], pm[k] - 180 point pt 7 ps 0.7 lc rgb color[k]
}
plot for [k = 1:3] table[k] index 1 using 1:3 with lines lw 2 lc rgb color[k] notitle, \
     -180 with lines dt 2 lc rgb "#606060" notitle
unset multiplot
