# One hold's settling at tt and ss_hot

height = 500
load "tools/curves/style.gp"
data = ARG1
set output ARG2
load data."/settle_tt.gp"
tt_fall = ph2e_fall_ns
load data."/settle_ss_hot.gp"
hot_fall = ph2e_fall_ns

set multiplot title "Output in the hold after a -FS to +FS step, 5 MS/s, input common mode 0.9 V"
set label 99 "make curves from signoff sim signoff/genfold.toml sh_5m, tt and ss_hot, extracted core; held Vod 1 ns before PH2E falls" \
    at screen 0.01, screen 0.025 left font ",8" tc rgb "#444444"
set lmargin 11
set rmargin 3
set xrange [0:100]
set xtics 10
set arrow 1 from tt_fall, graph 0 to tt_fall, graph 1 nohead ls 1 dt 3 lw 1
set arrow 2 from hot_fall, graph 0 to hot_fall, graph 1 nohead ls 2 dt 3 lw 1

# output against time
set size 1, 0.42
set origin 0, 0.52
set tmargin 1
set bmargin 1
set format x ""
set ylabel "Vod = OUTP - OUTN (V)"
set yrange [-0.1:0.9]
set ytics 0.2
set key center right
set label 1 "PH2E falls" at tt_fall, graph 0.12 right offset -0.8, 0 font ",8"
plot data."/settle_tt.dat" using 1:2 with lines ls 1 title "tt, 1.8 V, 27 C", \
     data."/settle_ss_hot.dat" using 1:2 with lines ls 2 title "ss_hot, 1.7 V, 125 C"

# distance from the held value, 1 ns before PH2E falls
unset label 1
set size 1, 0.44
set origin 0, 0.08
set tmargin 0.5
set bmargin 2.5
set format x "%g"
set xlabel "time from PH2 rising (ns)" offset 0, 0.5
set ylabel "|Vod - held Vod|"
set logscale y
set yrange [1e-6:1]
set format y "%.0s %cV"
set ytics 10
set key top center
plot 1.6e-3 ls 9 title "0.1 % of 1.6 V", \
     data."/settle_tt.dat" using 1:3 with lines ls 1 title "tt", \
     data."/settle_ss_hot.dat" using 1:3 with lines ls 2 title "ss_hot"
unset multiplot
