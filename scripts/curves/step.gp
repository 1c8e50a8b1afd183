# step response, code 16, every corner
if (!exists("dir")) dir = "build/curves"
if (!exists("out")) out = "doc/step.png"
set terminal pngcairo size 800,500 background "white" font "sans,11" noenhanced
set output out
colours = "#1f4e9c #c0392b #2e8b57 #d68910 #7d3c98 #17202a"
do for [i=1:6] { set linetype i lc rgb word(colours, i) lw 2 }
set title "OUT, 20 -> 80 mV sense step, code 16"
set xlabel "time after the step (ns)"
set ylabel "OUT (V)"
set xrange [-10:150]
set grid
set key bottom right Left reverse
corners = "tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold"
plot for [c in corners] dir."/step.dat" index c using 1:2 with lines title c
