# Held error against input level

load "tools/curves/style.gp"
data = ARG1
set output ARG2

set title "Held error of the nine-level staircase, 5 MS/s"
set label 99 "make curves from signoff sim signoff/genfold.toml sh_levels, tt and ss_hot, extracted core; signed, mid-scale subtracted" \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#444444"
set xlabel "differential input (V)"
set ylabel "held error (% of 1.6 V)"
set xrange [-0.9:0.9]
set yrange [-0.12:0.12]
set xtics 0.2
set ytics 0.02
set format y "%.2f"
set key bottom left

plot 0.1 ls 9 title "limit, |error| 0.1 %", -0.1 ls 9 notitle, \
     data."/levels_tt.dat" using 1:2 with linespoints ls 1 title "tt, 1.8 V, 27 C", \
     data."/levels_ss_hot.dat" using 1:2 with linespoints ls 2 title "ss_hot, 1.7 V, 125 C"
