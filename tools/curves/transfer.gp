# Open-loop DC transfer of the core

load "tools/curves/style.gp"
data = ARG1
set output ARG2

set title "Open-loop DC transfer of genfold_core, output and input common mode 0.90 V"
set label 99 "make curves from signoff sim signoff/genfold.toml ota_dc, tt and ss_hot, extracted core; up sweep, offset held" \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#444444"
set xlabel "differential input Vid (mV)"
set ylabel "Vod (V)"
set xrange [-1.5:1.5]
set xtics 0.5
set yrange [-1.6:1.6]
set ytics 0.4
set key bottom right
plot data."/dc_5m_tt.dat" using 1:2 with lines ls 1 title "5 MS/s, tt, 1.8 V, 27 C", \
     data."/dc_5m_ss_hot.dat" using 1:2 with lines ls 2 title "5 MS/s, ss_hot, 1.7 V, 125 C", \
     data."/dc_1m25_tt.dat" using 1:2 with lines ls 3 title "1.25 MS/s, tt", \
     data."/dc_1m25_ss_hot.dat" using 1:2 with lines ls 4 title "1.25 MS/s, ss_hot"
