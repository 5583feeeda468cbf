set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

band = 200
set title "Settling error after a full-scale column step, tt"
set xlabel "time after the step (ns)"
set ylabel "output error (uV)"
set xrange [0:200]
set yrange [-3 * band:3 * band]
set grid
set key bottom right box opaque

set object 1 rectangle from graph 0, first -band to graph 1, first band behind fillcolor rgb "#e0f0e0" fillstyle solid noborder
set label 2 "+-200 uV, 0.05% of full scale" at graph 0.02, first band + 30 font ",9"
set arrow 3 from 60, graph 0 to 60, graph 1 nohead dashtype 2 linecolor rgb "gray40"
set label 4 sprintf("60 ns: %.1f uV transistors, %.1f uV model", transistor60, model60) at 62, graph 0.93 font ",9"
set label 5 caption at screen 0.01, screen 0.025 font ",7" textcolor rgb "gray40"
set bmargin 5

plot data using 1:2 with lines linewidth 2 linecolor rgb "#1f5fa8" title "transistors", \
     data using 1:3 with lines linewidth 2 dashtype 2 linecolor rgb "#c8501e" title "model", \
     "+" using (60):(transistor60) every ::0::0 with points pointtype 7 linecolor rgb "#1f5fa8" notitle, \
     "+" using (60):(model60) every ::0::0 with points pointtype 7 linecolor rgb "#c8501e" notitle
