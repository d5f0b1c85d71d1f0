# supply rejection of a dark pixel, tables from scripts/plot_psrr.tcl
set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.2
set output output

set title "Ripple on vdda against a dark pixel, 1200-slot frame, ".source."\nvddl at most ".sprintf("%.2g", vddl)." e-/mV, excess of the short frames at 683 kHz added" noenhanced
set xlabel "ripple frequency (kHz)"
set ylabel "worst pixel change (e^- per mV of ripple)"
set logscale xy
set grid xtics ytics mxtics linecolor rgb "#dddddd"
set xrange [10:6400]
set yrange [0.1:1000]
set key top left noenhanced

# the row's limit over its band
set arrow from 10,10 to 1000,10 nohead linecolor rgb "#c0392b" dashtype 2
set label "limit, 10 kHz to 1 MHz" at 12,7 textcolor rgb "#c0392b" font ",8"

plot for [k=1:runs] curves index (k - 1) using 1:2 with linespoints pointsize 0.5 title word(titles, k)
