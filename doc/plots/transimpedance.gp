# Drawn by `make plots` from build/plots/data/transimpedance.dat
set terminal pngcairo size 560,380 font "DejaVu Sans,9"
set output 'doc/plots/transimpedance.png'
data = 'build/plots/data/transimpedance.dat'

set title "Transimpedance |OUT0/iph0| at three backgrounds\nmiddle VM setting, tt, extracted tile"
set xlabel "Frequency (Hz)"
set ylabel "|OUT0/iph0| (dB Ohm)"
set logscale x
set xrange [1e-3:1e6]
set format x "10^{%T}"
set grid
set key bottom left title "Background"

plot data index 0 using 1:2 with lines lw 1.5 lc rgb "#1b6ac9" title "100 pA", \
     data index 1 using 1:2 with lines lw 1.5 lc rgb "#d9480f" title "1 nA", \
     data index 2 using 1:2 with lines lw 1.5 lc rgb "#2b8a3e" title "10 nA"
