# loop phase, code 16, comparator in reset
if (!exists("dir")) dir = "build/curves"
if (!exists("out")) out = "doc/loop_phase.png"
set terminal pngcairo size 800,500 background "white" font "sans,11" noenhanced
set output out
colours = "#1f4e9c #c0392b #2e8b57 #d68910 #7d3c98 #17202a"
do for [i=1:6] { set linetype i lc rgb word(colours, i) lw 2 }
set title "loop phase, code 16"
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
set logscale x
set format x "1e%T"
set xrange [1e4:1e9]
set yrange [-200:0]
set ytics 45
set grid xtics ytics mxtics
set key bottom left Left reverse
corners = "tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold"
plot for [c in corners] dir."/loop_phase.dat" index c using 1:2 with lines title c
