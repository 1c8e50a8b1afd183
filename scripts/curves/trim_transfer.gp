# trim transfer of one part (sample 1): the 27 C sweep, the drift points
if (!exists("dir")) dir = "build/curves"
if (!exists("out")) out = "doc/trim_transfer.png"
set terminal pngcairo size 800,500 background "white" font "sans,11" noenhanced
set output out
set title "offset against code, one part (sample 1)"
set xlabel "code"
set ylabel "offset at the sense input (mV)"
set xrange [-1:32]
set xtics 0, 4
set grid
set key top right Left reverse
file = dir."/trim_transfer.dat"
plot file index "27 C" using 1:2 with linespoints lc rgb "#1f4e9c" lw 2 pt 7 ps 0.7 title "27 C", \
     file index "-40 C" using 1:2 with points lc rgb "#2e8b57" pt 5 ps 1.6 title "-40 C", \
     file index "125 C" using 1:2 with points lc rgb "#c0392b" pt 9 ps 1.8 title "125 C"
