# Model output spectrum at -6 dBFS, 1 kHz (make model-spectrum)
set terminal pngcairo size 800,480 font ",10"
set output out
set logscale x
set xrange [100:512e3]
set yrange [-160:0]
set xlabel "Frequency (Hz)"
set ylabel "Power per bin (dBFS)"
set grid
set title "Model output, 1 kHz at -6 dBFS, tt, 65536 clocks, Blackman-Harris window"
set arrow from 4000, graph 0 to 4000, graph 1 nohead dashtype 2
set label "4 kHz band edge" at 4400, -10
plot data using 1:2 with lines linewidth 1 notitle
