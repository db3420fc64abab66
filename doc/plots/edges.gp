# Drawn by `make edge-plot` from build/plots/data/edges.dat
set terminal pngcairo size 560,380 font "DejaVu Sans,9"
set output 'doc/plots/edges.png'
data = 'build/plots/data/edges.dat'

set title "Peak of OUT0 after a 0.15 contrast step at 1 nA against the edge time\ntt, extracted tile"
set xlabel "Edge time of the photocurrent step (ms)"
set ylabel "Peak of OUT0 from its level before the step (mV)"
set logscale x
set xrange [0.007:14]
set yrange [0:60]
set format x "%g"
set grid
set key top right title "VM setting, step up (solid) and down (dashed)"

# up and down share a colour
plot data index 0 using ($1/1e3):2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#1b6ac9" title "slow (7.5 uA)", \
     data index 0 using ($1/1e3):3 with linespoints lw 1.5 dt 2 pt 6 ps 0.6 lc rgb "#1b6ac9" notitle, \
     data index 1 using ($1/1e3):2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#d9480f" title "middle (0.87 uA)", \
     data index 1 using ($1/1e3):3 with linespoints lw 1.5 dt 2 pt 6 ps 0.6 lc rgb "#d9480f" notitle, \
     data index 2 using ($1/1e3):2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#2b8a3e" title "fast (0.1 uA)", \
     data index 2 using ($1/1e3):3 with linespoints lw 1.5 dt 2 pt 6 ps 0.6 lc rgb "#2b8a3e" notitle
