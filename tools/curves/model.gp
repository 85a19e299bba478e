# Output spectrum of the real-number model at each rate

height = 500
load "tools/curves/style.gp"
data = ARG1
corner = ARG2
set output ARG3

set multiplot title "Output spectrum of the real-number model, ".corner
set label 99 sprintf("make curves-model from the real-number model at %s, not from transistors; %s/spectrum_*.dat", corner, data) \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#444444"
set lmargin 11
set rmargin 3
set xrange [0:0.5]
set xtics 0.05
set yrange [-140:10]
set ytics 20
set ylabel "level (dBFS)"
set key top right

# 5 MS/s
set size 1, 0.43
set origin 0, 0.52
set tmargin 1
set bmargin 1
set format x ""
plot data."/spectrum_5m.dat" using 2:3 with lines ls 1 title "5 MS/s"

# 1.25 MS/s
set size 1, 0.45
set origin 0, 0.07
set tmargin 0.5
set bmargin 3
set format x "%g"
set xlabel "frequency / sample rate" offset 0, 0.5
plot data."/spectrum_1m25.dat" using 2:3 with lines ls 2 title "1.25 MS/s"
unset multiplot
