# Positive-feedback loop gain against Vod

load "tools/curves/style.gp"
data = ARG1
set output ARG2

set title "Positive-feedback loop gain L of genfold_core, output and input common mode 0.90 V"
set label 99 "make curves from signoff sim checks/curves.toml curve_pf, tt, extracted core; return ratio at 10 Hz as in ota_pf" \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#444444"
set xlabel "Vod (V)"
set ylabel "L"
set xrange [-0.9:0.9]
set xtics 0.2
set yrange [0:1]
set ytics 0.1
set key bottom center
plot 0.9 ls 9 title "limit, 0.9", \
     data."/pf_5m_tt.dat" using 1:2 with linespoints ls 1 title "5 MS/s, tt, 1.8 V, 27 C", \
     data."/pf_1m25_tt.dat" using 1:2 with linespoints ls 3 title "1.25 MS/s, tt, 1.8 V, 27 C"
