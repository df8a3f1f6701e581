# Usage: gnuplot -e "wakeup='.../wakeup.dat'" doc/plots/wakeup.gp (make doc/plots/wakeup_tt.png does this)

set terminal pngcairo size 640,400 font ",9"
set output "doc/plots/wakeup_tt.png"

# RELEASE AND READY EDGES
# Both are taken at mid-swing, as the bench measures them. Columns: time, VOUT, READY, PD.
stats wakeup using 3 nooutput
half = STATS_max / 2
stats wakeup using ($4 < half ? $1 : NaN) nooutput
release = STATS_min
stats wakeup using ($1 > release && $3 > half ? $1 : NaN) nooutput
ready = STATS_min
stats wakeup using ($1 > ready - 2e-9 && $1 < ready + 2e-9 ? $2 : NaN) nooutput
vout_ready = STATS_mean

us(t) = (t - release) * 1e6
set xrange [-0.5:us(ready) + 0.4]
set grid
set key bottom right
set lmargin 9

set multiplot layout 2,1 title "Wake-up from power-down at 1 mA (1.2 kohm, 200 pF), tt"

# VOUT
set size 1,0.66
set origin 0,0.3
set bmargin 0.5
set format x ""
set ylabel "VOUT (V)"
set yrange [-0.05:1.35]
set arrow 1 from 0, graph 0 to 0, graph 1 nohead dt 2 lc rgb "#606060"
set arrow 2 from us(ready), graph 0 to us(ready), graph 1 nohead dt 2 lc rgb "#c04000"
set label 1 "PD released" at 0.1, 0.2
set label 2 sprintf("READY, %.3f V", vout_ready) at us(ready) - 0.1, 0.95 right
plot wakeup using (us($1)):2 with lines lw 2 lc rgb "#0060c0" title "VOUT", \
     1.2 + 0.03 with lines dt 3 lc rgb "#808080" title "1.2 V +/- 30 mV", \
     1.2 - 0.03 with lines dt 3 lc rgb "#808080" notitle

# READY
unset label
set size 1,0.3
set origin 0,0
set tmargin 0.5
set bmargin 3
set format x "%g"
set xlabel "time after the release (us)"
set ylabel "V"
set yrange [-0.2:2.1]
set ytics 0,1,2
plot wakeup using (us($1)):3 with lines lw 2 lc rgb "#c04000" title "READY", \
     wakeup using (us($1)):4 with lines lw 1 lc rgb "#606060" title "PD"
unset multiplot
