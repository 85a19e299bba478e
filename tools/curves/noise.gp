# Output noise density of the hold configuration

load "tools/curves/style.gp"
data = ARG1
set output ARG2

set title "Differential output noise density in the hold configuration"
set label 99 "make curves from signoff sim signoff/genfold.toml noise, tt at 27 C and 125 C, ss_hot at 125 C, extracted core" \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#444444"
set logscale xy
set xrange [1:1e10]
set yrange [0.1:1e4]
set format x "%.0s %cHz"
set format y "%g"
set mxtics 10
set xlabel "frequency"
set ylabel "output noise density (nV/√Hz)"
set key top right
plot data."/noise_5m_tt_27.dat" using 1:2 with lines ls 1 title "5 MS/s, tt, 1.8 V, 27 C", \
     data."/noise_5m_tt_125.dat" using 1:2 with lines ls 5 title "5 MS/s, tt, 1.8 V, 125 C", \
     data."/noise_5m_ss_hot_125.dat" using 1:2 with lines ls 2 title "5 MS/s, ss_hot, 1.7 V, 125 C", \
     data."/noise_1m25_tt_27.dat" using 1:2 with lines ls 3 title "1.25 MS/s, tt, 1.8 V, 27 C"
