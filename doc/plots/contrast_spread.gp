# Drawn by `make plots` from build/plots/data/contrast_spread.dat
set terminal pngcairo size 560,380 font "DejaVu Sans,9"
set output 'doc/plots/contrast_spread.png'
data = 'build/plots/data/contrast_spread.dat'
width = 0.5

stats data using 2 nooutput
set title sprintf("Contrast step at 1 nA (function bench peak\\_mv) over %d mismatch samples\ntt, middle VM setting, extracted tile", STATS_sum)
set xlabel "Smaller of the up and down peaks at OUT0 (mV)"
set ylabel sprintf("Samples in each %.1f mV bin", width)
set xrange [20:*]
set yrange [0:*]
set grid y
set style fill solid 0.6 border -1
set boxwidth width
set key top center

set arrow from 25, graph 0 to 25, graph 1 nohead lw 2 dt 2 lc rgb "#c92a2a"
plot data index 0 using 1:2 with boxes lc rgb "#1b6ac9" title "samples", \
     NaN with lines lw 2 dt 2 lc rgb "#c92a2a" title "limit, at least 25 mV"
