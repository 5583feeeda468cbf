set terminal pngcairo size 640,400 font ",10" noenhanced
set output output

limit = 80
set title "OTA open-loop DC gain against output level"
set xlabel "output level (V)"
set ylabel "open-loop gain (dB)"
set grid
set key outside right center
set xrange [0.35:0.85]
set offsets 0, 0, 1, 0
set yrange [limit - 2:*]
set label 1 caption at screen 0.01, screen 0.025 font ",7" textcolor rgb "gray40"
set bmargin 5

plot for [k = 1:words(corners)] data index k - 1 using 1:2 with linespoints linewidth 2 pointtype 7 pointsize 0.7 title word(corners, k), \
     limit with lines dashtype 2 linewidth 2 linecolor rgb "red" title "limit 80 dB"
