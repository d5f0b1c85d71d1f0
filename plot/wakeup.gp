# wake-up of the wake bench, tables from scripts/plot_wakeup.tcl
set terminal pngcairo size 640,420 font "DejaVu Sans,9" linewidth 1.2
set output output

set grid linecolor rgb "#dddddd"
set multiplot
set lmargin 10
set rmargin 3
set xrange [-0.5:*]
set arrow 1 from first_read, graph 0 to first_read, graph 1 nohead linecolor rgb "#555555" dashtype 2

# output and its reads
set origin 0, 0.32
set size 1, 0.68
set tmargin 2
set bmargin 0.5
set format x ""
set title "Wake-up from power-down, wake bench at ".corner.", ".source noenhanced
set ylabel "vout (V)"
set yrange [1.1:2.3]
set key bottom right box opaque samplen 2
set label 1 note at graph 0.03, graph 0.5 left front noenhanced
plot trace using 1:2 with lines linecolor rgb "#1b6ca8" title "vout", \
     samples index 0 using 1:2 with points pointtype 7 pointsize 1.3 linecolor rgb "#c0392b" title "first valid pixel", \
     samples index 1 using 1:2 with points pointtype 6 pointsize 1.1 linecolor rgb "#555555" title "later pixels"

# valid from the sequencer
set origin 0, 0
set size 1, 0.32
set tmargin 0.5
set bmargin 3.5
set format x "%g"
unset title
unset label 1
set xlabel "time after power-down release (us)"
set ylabel "valid (V)"
set yrange [-0.2:2.1]
set ytics 0, 0.9, 1.8
set key off
plot trace using 1:3 with lines linecolor rgb "#2e8b57" notitle

unset multiplot
