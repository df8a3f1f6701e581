# Plots for the README and the design review, from the runs of make review.
# Usage: gnuplot -e "trace='...'" doc/plots/plots.gp (make plots does this)

set terminal pngcairo size 800,520 font ",10"
set grid
set key top right

# LOAD STEP
set output "doc/plots/loadstep_tt.png"
set multiplot layout 3,1 title "Load step 1 to 20 to 1 mA in 20 ns, 200 pF, tt (schematic, make review)"
set lmargin 10
set xrange [2.9:6.6]
unset xlabel
set ylabel "VOUT (V)"
plot trace using ($1*1e6):2 with lines lw 2 title "VOUT"
set ylabel "GATE (V)"
plot trace using ($1*1e6):3 with lines lw 2 lc rgb "#c04000" title "GATE"
set ylabel "sink (mA)"
set xlabel "time (us)"
plot trace using ($1*1e6):($4*1e3) with lines lw 2 lc rgb "#008000" title "slew sink", \
     trace using ($1*1e6):($5*1e3) with lines lw 2 lc rgb "#800080" title "low-I1 pull-down"
unset multiplot
