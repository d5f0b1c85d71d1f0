# noise breakdown of the noise bench, tables from scripts/plot_noise.tcl
set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.2
set output output

set title "Noise at ".corner.", estimate from .noise and kT/C, ".wiring noenhanced
set xlabel "rms noise at the CTIA output (uV, 1 uV = 1 e^-)"
set grid xtics linecolor rgb "#dddddd"
set xrange [0:xmax]
set yrange [-0.7:rows - 0.3]
set ytics nomirror scale 0
set lmargin 30
set rmargin 4
set style fill solid 0.85 noborder
set key off

# each row: position, value, label; the last block is the root-sum total
plot terms index 0 using (0):1:(0):2:($1 - 0.32):($1 + 0.32):ytic(3) with boxxyerror linecolor rgb "#1b6ca8", \
     terms index 1 using (0):1:(0):2:($1 - 0.32):($1 + 0.32):ytic(3) with boxxyerror linecolor rgb "#c0392b", \
     terms using ($2 + xmax / 80):1:(sprintf("%.2f", $2)) with labels left font ",8"
