# Drawn by `make plots` from build/plots/data/contrast_step.dat
set terminal pngcairo size 560,380 font "DejaVu Sans,9"
set output 'doc/plots/contrast_step.png'
data = 'build/plots/data/contrast_step.dat'

set title "OUT0 after a 0.15 contrast step up and down\nmiddle VM setting, tt, extracted tile"
set xlabel "Time after the step (ms)"
set ylabel "OUT0 less its level before the step (mV)"
set logscale x
set xrange [0.001:5]
set format x "%g"
set grid
set key top left title "Background"

# up and down share a colour
plot data index 0 using ($1 > 0 ? $1 : NaN):2 with lines lw 1.5 lc rgb "#1b6ac9" title "100 pA", \
     data index 1 using ($1 > 0 ? $1 : NaN):2 with lines lw 1.5 lc rgb "#1b6ac9" notitle, \
     data index 2 using ($1 > 0 ? $1 : NaN):2 with lines lw 1.5 lc rgb "#d9480f" title "1 nA", \
     data index 3 using ($1 > 0 ? $1 : NaN):2 with lines lw 1.5 lc rgb "#d9480f" notitle, \
     data index 4 using ($1 > 0 ? $1 : NaN):2 with lines lw 1.5 lc rgb "#2b8a3e" title "10 nA", \
     data index 5 using ($1 > 0 ? $1 : NaN):2 with lines lw 1.5 lc rgb "#2b8a3e" notitle
