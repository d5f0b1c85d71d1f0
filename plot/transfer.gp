# transfer curve and INL of the inl bench at corners or ranges, tables from scripts/plot_transfer.tcl
set terminal pngcairo size 640,460 font "DejaVu Sans,9" linewidth 1.2
set output output

set style line 1 linecolor rgb "#1b6ca8" pointtype 7 pointsize 0.7
set style line 2 linecolor rgb "#2e8b57" pointtype 5 pointsize 0.6
set style line 3 linecolor rgb "#c0392b" pointtype 9 pointsize 0.8
set grid linecolor rgb "#dddddd"
set key top right box opaque samplen 2 spacing 1.1

set multiplot
set lmargin 10
set rmargin 3

# transfer
set origin 0, 0.42
set size 1, 0.58
set tmargin 2
set bmargin 0.5
set format x ""
set xrange [-20:1200]
set ylabel "vout (V)"
set title "Transfer curve and INL, inl bench, ".source noenhanced
plot for [k = 0:runs - 1] transfer index k using ($1 / 1e3):2 with linespoints linestyle k + 1 title word(titles, k + 1) noenhanced

# INL over 2% to 95% of full scale
set origin 0, 0
set size 1, 0.42
set tmargin 0.5
set bmargin 3.5
set format x "%g"
unset title
set xlabel "charge (10^3 e^-)"
set ylabel "INL (% of full scale)"
set yrange [-0.1:0.1]
set ytics 0.05
set key off
plot 0 with lines linecolor rgb "#888888" dashtype 2 notitle, \
     for [k = 0:runs - 1] deviations index k using ($1 / 1e3):2 with linespoints linestyle k + 1 notitle

unset multiplot
