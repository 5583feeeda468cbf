set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

width = 0.05
set title sprintf("Residual offset at the column, %d mismatch samples at tt", samples)
set xlabel "offset referred to the column (mV)"
set ylabel "samples"
set xrange [mean - 5 * sigma:mean + 5 * sigma]
set yrange [0:*]
set ytics 1
set grid ytics
set style fill solid 0.6 border linecolor rgb "#1f5fa8"
set key top right box opaque

set arrow 1 from mean, graph 0 to mean, graph 1 nohead linewidth 2 linecolor rgb "gray20"
set arrow 2 from mean - 3 * sigma, graph 0 to mean - 3 * sigma, graph 1 nohead dashtype 2 linewidth 2 linecolor rgb "red"
set arrow 3 from mean + 3 * sigma, graph 0 to mean + 3 * sigma, graph 1 nohead dashtype 2 linewidth 2 linecolor rgb "red"
set label 4 sprintf("mean %.3f mV, sigma %.3f mV\nmean +- 3 sigma within +-1.5 mV", mean, sigma) at graph 0.02, graph 0.92 font ",9"
set label 5 caption at screen 0.01, screen 0.025 font ",7" textcolor rgb "gray40"
set bmargin 5

plot data using 1 bins binwidth = width with boxes linecolor rgb "#8fb4e0" title sprintf("%g mV bins", width), \
     NaN with lines dashtype 2 linewidth 2 linecolor rgb "red" title "mean +- 3 sigma"
