# Open-loop DC gain of the core against its output

load "tools/curves/style.gp"
data = ARG1
set output ARG2

set title "Open-loop DC gain of genfold_core against Vod, output and input common mode 0.90 V"
set label 99 "make curves from signoff sim signoff/genfold.toml ota_dc, tt and ss_hot, extracted core; slope of the up sweep" \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#444444"
set xlabel "Vod (V)"
set ylabel "dVod/dVid (dB)"
set xrange [-1:1]
set xtics 0.2
set yrange [50:80]
set ytics 5
set key bottom center
set arrow 1 from -0.8, graph 0 to -0.8, graph 1 nohead ls 9
set arrow 2 from 0.8, graph 0 to 0.8, graph 1 nohead ls 9
set label 2 "full scale" at 0.8, graph 0.95 right offset -0.5, 0 font ",8"
plot 72 ls 9 title "limit at mid-scale, 72 dB", \
     data."/dc_5m_tt.dat" using 2:3 with lines ls 1 title "5 MS/s, tt, 1.8 V, 27 C", \
     data."/dc_5m_ss_hot.dat" using 2:3 with lines ls 2 title "5 MS/s, ss_hot, 1.7 V, 125 C", \
     data."/dc_1m25_tt.dat" using 2:3 with lines ls 3 title "1.25 MS/s, tt", \
     data."/dc_1m25_ss_hot.dat" using 2:3 with lines ls 4 title "1.25 MS/s, ss_hot"
