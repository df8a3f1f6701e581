# Usage: gnuplot -e "startup='.../startup.dat'" doc/plots/startup.gp (make plots does this)

set terminal pngcairo size 800,640 font ",10"
set output "doc/plots/startup_tt.png"
set grid
set key top right
set lmargin 10

# START-UP
# Columns: time, VOUT, VC, GATE. The lowest panel is VOUT in mV over the first 0.5 us
# after the edge, where the Miller capacitor could drag a discharged output below VSS.
set multiplot layout 3,1 title "Enable start-up at 1 mA from a discharged output, tt (extracted blocks, make review)"
set xrange [0.5:14]
unset xlabel
set ylabel "VOUT (V)"
plot startup using ($1*1e6):2 with lines lw 2 title "VOUT"
set ylabel "V"
plot startup using ($1*1e6):3 with lines lw 2 lc rgb "#0060c0" title "VC", \
     startup using ($1*1e6):4 with lines lw 2 lc rgb "#c04000" title "GATE"
set xrange [0.9:1.5]
set yrange [-50:50]
set ylabel "VOUT (mV)"
set xlabel "time (us)"
plot startup using ($1*1e6):($2*1e3) with lines lw 2 title "VOUT near the edge", \
     0 with lines lc rgb "#808080" notitle
unset multiplot
