# Usage: gnuplot -e "psr='.../psr.dat'" doc/plots/psr.gp (make plots does this)
# Columns: frequency, rejection from the VIN pin to VOUT in dB.

# The sweep is read before the output is opened, so that a missing or empty file stops
# gnuplot without overwriting the committed plot. gnuplot only warns about a missing file,
# and stats then leaves STATS_records undefined.
stats psr using 1:2 nooutput
if (!exists("STATS_records") || STATS_records < 2) {
    print sprintf("psr.gp: no sweep in %s", psr)
    exit status 1
}

set terminal pngcairo size 640,400 font ",9"
set output "doc/plots/psr_tt.png"

# LIMIT
limit_frequency = 1e4
limit_db = 40
set arrow 1 from limit_frequency, graph 0 to limit_frequency, limit_db nohead dt 2 lc rgb "#c04000"
set label 1 "" at limit_frequency, limit_db point pt 9 ps 1.4 lc rgb "#c04000"
set label 2 sprintf("at least %d dB at 10 kHz", limit_db) at limit_frequency * 1.4, limit_db - 4 tc rgb "#c04000"

set title "Supply rejection from the VIN pin at 20 mA, 200 pF, tt (extracted core, make plots)"
set logscale x
set xrange [1e2:1e8]
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "PSR (dB)"
set yrange [-10:70]
set ytics 10
set grid
set key top right
plot psr using 1:2 with lines lw 2 lc rgb "#0060c0" title "PSR"
