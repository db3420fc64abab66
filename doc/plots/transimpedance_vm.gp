# Drawn by `make plots` from build/plots/data/transimpedance_vm.dat
set terminal pngcairo size 560,380 font "DejaVu Sans,9"
set output 'doc/plots/transimpedance_vm.png'
data = 'build/plots/data/transimpedance_vm.dat'

set title "Transimpedance |OUT0/iph0| at 1 nA for the three VM settings\ntt, extracted tile"
set xlabel "Frequency (Hz)"
set ylabel "|OUT0/iph0| (dB Ohm)"
set logscale x
set xrange [1e-3:1e6]
set format x "10^{%T}"
set grid
set key bottom left title "VM setting"

plot data index 0 using 1:2 with lines lw 1.5 lc rgb "#1b6ac9" title "slow (7.5 uA)", \
     data index 1 using 1:2 with lines lw 1.5 lc rgb "#d9480f" title "middle (0.87 uA)", \
     data index 2 using 1:2 with lines lw 1.5 lc rgb "#2b8a3e" title "fast (0.1 uA)"
