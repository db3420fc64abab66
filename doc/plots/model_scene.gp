# Drawn by `make model-plots` from the model's scene runs in build/model
set terminal pngcairo size 560,520 font "DejaVu Sans,9"
set output 'doc/plots/model_scene.png'
slow = 'build/model/scene_slow/scene.txt'
mid = 'build/model/scene_mid/scene.txt'
fast = 'build/model/scene_fast/scene.txt'

set multiplot layout 2,1 title "Model: a bar 1.5 times the 1 nA background drifting across the pixel\nedges 5 ms, bar 100 ms, every 500 ms; tt parameters from the model bench"
set ylabel "OUT (V)"
set grid
set key top right title "VM setting"

set xlabel "Time (s)"
set xrange [0:2]
plot slow using 1:3 every ::1 with lines lw 1.2 lc rgb "#1b6ac9" title "slow", \
     mid using 1:3 every ::1 with lines lw 1.2 lc rgb "#d9480f" title "middle", \
     fast using 1:3 every ::1 with lines lw 1.2 lc rgb "#2b8a3e" title "fast"

unset key
set title "The bar's first passage"
set xlabel "Time (ms)"
set xrange [95:225]
plot slow using ($1*1e3):3 every ::1 with lines lw 1.2 lc rgb "#1b6ac9" notitle, \
     mid using ($1*1e3):3 every ::1 with lines lw 1.2 lc rgb "#d9480f" notitle, \
     fast using ($1*1e3):3 every ::1 with lines lw 1.2 lc rgb "#2b8a3e" notitle
unset multiplot
