# Drawn by `make plots` from build/plots/data/adaptation.dat
set terminal pngcairo size 560,380 font "DejaVu Sans,9"
set output 'doc/plots/adaptation.png'
data = 'build/plots/data/adaptation.dat'

set title "V1 of pixel 0 after decade steps to 1 nA\nup from 100 pA (solid), down from 10 nA (dashed), tt, extracted tile"
set xlabel "Time after the step (ms)"
set ylabel "V1 (V)"
set logscale x
set xrange [1e-3:300]
set format x "%g"
set grid
set key top right title "VM setting"

plot data index 0 using 1:2 with lines lw 1.5 lc rgb "#1b6ac9" title "slow", \
     data index 1 using 1:2 with lines lw 1.5 dt 2 lc rgb "#1b6ac9" notitle, \
     data index 2 using 1:2 with lines lw 1.5 lc rgb "#d9480f" title "middle", \
     data index 3 using 1:2 with lines lw 1.5 dt 2 lc rgb "#d9480f" notitle, \
     data index 4 using 1:2 with lines lw 1.5 lc rgb "#2b8a3e" title "fast", \
     data index 5 using 1:2 with lines lw 1.5 dt 2 lc rgb "#2b8a3e" notitle
