# Shared look of the datasheet curves

if (!exists("height")) height = 440
set encoding utf8
set micro
set terminal pngcairo size 720, height font "DejaVu Sans,10" linewidth 1.0 noenhanced
set grid lc rgb "#d8d8d8" lt 1
set key box opaque Left reverse samplen 3 spacing 1.1 font ",9"
set border lw 1
set tics nomirror out scale 0.6

# corners by colour, rates by dash
set style line 1 lc rgb "#1f5fa8" lw 1.8 dt 1 pt 7 ps 0.7
set style line 2 lc rgb "#c0392b" lw 1.8 dt 1 pt 5 ps 0.7
set style line 3 lc rgb "#1f5fa8" lw 1.5 dt 2 pt 6 ps 0.7
set style line 4 lc rgb "#c0392b" lw 1.5 dt 2 pt 4 ps 0.7
set style line 5 lc rgb "#2e8b57" lw 1.8 dt 1 pt 9 ps 0.7
set style line 9 lc rgb "#555555" lw 1.2 dt 3

# room for the run's caption at the foot
set bmargin 5
