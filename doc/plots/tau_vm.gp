# Drawn by `make plots` from build/plots/data/tau_vm.dat
set terminal pngcairo size 560,380 font "DejaVu Sans,9"
set output 'doc/plots/tau_vm.png'
data = 'build/plots/data/tau_vm.dat'

set title "Adaptation time constant at 1 nA against the VM bias current, extracted tile\ntau = 1/(2 pi fhp), fhp the AC -3 dB corner of |OUT0/iph0| (measure::highpass)"
set xlabel "bench\\_vm current im (uA)"
set ylabel "tau (ms)"
set logscale xy
set xrange [0.04:12]
set format x "%g"
set format y "%g"
set grid
set key top left

# grid points as lines, the three VM settings as open circles
plot data index 0 using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#d9480f" title "tt (27 C, 1.2 V)", \
     data index 2 using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#1b6ac9" title "ss\\_cold (0 C, 1.08 V)", \
     data index 4 using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "#2b8a3e" title "ff\\_hot (70 C, 1.32 V)", \
     data index 1 using 1:2 with points pt 6 ps 2 lw 1.5 lc rgb "black" title "VM settings (0.1, 0.87, 7.5 uA)", \
     data index 3 using 1:2 with points pt 6 ps 2 lw 1.5 lc rgb "black" notitle, \
     data index 5 using 1:2 with points pt 6 ps 2 lw 1.5 lc rgb "black" notitle
