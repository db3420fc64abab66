# Drawn by `make model-plots` from the model's corner sweeps in build/model
set terminal pngcairo size 560,380 font "DejaVu Sans,9"
set output 'doc/plots/model_corner.png'

set title "Model: high-pass corner (-3 dB of |OUT/iph|) against VM, tt parameters\ndashed lines mark the fast, middle and slow settings"
set xlabel "VM (V)"
set ylabel "fhp (Hz)"
set logscale xy
set grid
set key top right title "Background"
set arrow from vm_fast, graph 0 to vm_fast, graph 1 nohead dt 2 lc rgb "#777777"
set arrow from vm_mid, graph 0 to vm_mid, graph 1 nohead dt 2 lc rgb "#777777"
set arrow from vm_slow, graph 0 to vm_slow, graph 1 nohead dt 2 lc rgb "#777777"

plot 'build/model/corner_100p/corner.txt' using 1:2 every ::1 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#1b6ac9" title "100 pA", \
     'build/model/corner_1n/corner.txt' using 1:2 every ::1 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#d9480f" title "1 nA", \
     'build/model/corner_10n/corner.txt' using 1:2 every ::1 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#2b8a3e" title "10 nA"
