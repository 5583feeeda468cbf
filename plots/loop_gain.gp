set terminal pngcairo size 640,400 font ",9" noenhanced
set output output

set logscale x
set format x "%.0s%c"
set xrange [1e3:1e10]
set grid
set lmargin 9
set rmargin 2

set multiplot title "Loop gain at tt, double injection"
set label 1 caption at screen 0.01, screen 0.02 font ",7" textcolor rgb "gray40"

set size 1, 0.47
set origin 0, 0.47
set tmargin 0.5
set bmargin 0.5
set format x ""
set ylabel "magnitude (dB)"
set yrange [-40:*]
set key top right box opaque font ",8"
plot for [k = 1:words(loops)] data index k - 1 using 1:2 with lines linewidth 2 title value("title_" . word(loops, k)), \
     0 with lines dashtype 2 linecolor rgb "gray40" notitle

unset label 1
unset key
set size 1, 0.45
set origin 0, 0.03
set tmargin 0.5
set bmargin 3
set format x "%.0s%c"
set xlabel "frequency (Hz)" offset 0, 0.5
set ylabel "phase (deg)"
set yrange [-360:45]
set ytics -360, 90, 0
plot for [k = 1:words(loops)] data index k - 1 using 1:3 with lines linewidth 2 notitle, \
     -180 with lines dashtype 2 linecolor rgb "gray40" notitle

unset multiplot
