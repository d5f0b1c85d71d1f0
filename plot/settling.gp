# bus settling of the settle bench, tables from scripts/plot_settling.tcl
set terminal pngcairo size 640,460 font "DejaVu Sans,9" linewidth 1.2
set output output

set grid linecolor rgb "#dddddd"
set multiplot
set lmargin 10
set rmargin 3

# both buses through the four steps
set origin 0, 0.5
set size 1, 0.5
set tmargin 2
set bmargin 3.2
set title "Bus settling, settle bench at ".corner.", ".source noenhanced
set xlabel "time (us)" offset 0, 0.5
set ylabel "bus voltage (V)"
set xrange [2.0:4.4]
set key top left box opaque samplen 2
plot buses using 1:2 with lines linecolor rgb "#c0392b" title "reset bus", \
     buses using 1:3 with lines linecolor rgb "#1b6ca8" title "signal bus"

# distance to the final value after each step
set origin 0, 0
set size 1, 0.5
set tmargin 0.8
set bmargin 3.5
unset title
set xlabel "time after the select edge (ns)" offset 0, 0.5
set ylabel "error to final value (V)"
set logscale y
set format y "10^{%L}"
set xrange [0:120]
set yrange [1e-5:2]
set arrow 1 from 75, graph 0 to 75, graph 1 nohead linecolor rgb "#555555" dashtype 2
set label 1 "75 ns" at 76, graph 0.06 left font ",8"
set label 2 "1 mV" at 2, 1.5e-3 left font ",8"
set key top right box opaque samplen 2
plot 1e-3 with lines linecolor rgb "#555555" dashtype 2 notitle, \
     errors index 0 using 1:2 with lines linecolor rgb "#1b6ca8" title word(titles, 1) noenhanced, \
     errors index 1 using 1:2 with lines linecolor rgb "#1b6ca8" dashtype 3 title word(titles, 2) noenhanced, \
     errors index 2 using 1:2 with lines linecolor rgb "#c0392b" title word(titles, 3) noenhanced, \
     errors index 3 using 1:2 with lines linecolor rgb "#c0392b" dashtype 3 title word(titles, 4) noenhanced

unset multiplot
