# Hold loop gain and phase against frequency

height = 500
load "tools/curves/style.gp"
data = ARG1
set output ARG2

set multiplot title "Loop gain of the hold configuration"
set label 99 "make curves from signoff sim signoff/genfold.toml hold_pm, tt and ss_hot, extracted core; injection at the top plates" \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#444444"
set lmargin 11
set rmargin 3
set logscale x
set xrange [1e3:1e10]
set format x "%.0s %cHz"
set mxtics 10

# magnitude
set size 1, 0.42
set origin 0, 0.52
set tmargin 1
set bmargin 1
set format x ""
set ylabel "|T| (dB)"
set yrange [-60:80]
set ytics 20
set key top right
plot 0 ls 9 notitle, \
     data."/loop_5m_tt.dat" using 1:2 with lines ls 1 title "5 MS/s, tt, 1.8 V, 27 C", \
     data."/loop_5m_ss_hot.dat" using 1:2 with lines ls 2 title "5 MS/s, ss_hot, 1.7 V, 125 C", \
     data."/loop_1m25_tt.dat" using 1:2 with lines ls 3 title "1.25 MS/s, tt", \
     data."/loop_1m25_ss_hot.dat" using 1:2 with lines ls 4 title "1.25 MS/s, ss_hot"

# phase
set size 1, 0.44
set origin 0, 0.08
set tmargin 0.5
set bmargin 2.5
set format x "%.0s %cHz"
set xlabel "frequency" offset 0, 0.5
set ylabel "phase of T (deg)"
unset key
set yrange [-270:0]
set ytics 45
plot -180 ls 9 notitle, \
     data."/loop_5m_tt.dat" using 1:3 with lines ls 1 notitle, \
     data."/loop_5m_ss_hot.dat" using 1:3 with lines ls 2 notitle, \
     data."/loop_1m25_tt.dat" using 1:3 with lines ls 3 notitle, \
     data."/loop_1m25_ss_hot.dat" using 1:3 with lines ls 4 notitle
unset multiplot
