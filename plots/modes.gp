set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

band = 200
set title "Settling after a full-scale column step in each gain mode, tt"
set xlabel "time after the step (ns)"
set ylabel "output error (uV)"
set xrange [0:200]
set yrange [-3 * band:3 * band]
set grid
set key bottom right box opaque

set object 1 rectangle from graph 0, first -band to graph 1, first band behind fillcolor rgb "#e0f0e0" fillstyle solid noborder
set label 2 "+-200 uV, 0.05% of the 0.4 V output step" at graph 0.02, first band + 30 font ",9"
set arrow 3 from 60, graph 0 to 60, graph 1 nohead dashtype 2 linecolor rgb "gray40"
set arrow 4 from 100, graph 0 to 100, graph 1 nohead dashtype 3 linecolor rgb "gray40"
set label 5 caption at screen 0.01, screen 0.025 font ",7" textcolor rgb "gray40"
set bmargin 5

plot data using 1:2 with lines linewidth 2 linecolor rgb "#2a9d3a" title "x1", \
     data using 1:3 with lines linewidth 2 linecolor rgb "#c8501e" title "x2", \
     data using 1:4 with lines linewidth 2 linecolor rgb "#1f5fa8" title "x4", \
     data using 1:5 with lines linewidth 2 linecolor rgb "#7a3fa0" title "x8"
