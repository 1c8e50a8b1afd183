# loop gain, code 16, comparator in reset
if (!exists("dir")) dir = "build/curves"
if (!exists("out")) out = "doc/loop_gain.png"
set terminal pngcairo size 800,500 background "white" font "sans,11" noenhanced
set output out
colours = "#1f4e9c #c0392b #2e8b57 #d68910 #7d3c98 #17202a"
do for [i=1:6] { set linetype i lc rgb word(colours, i) lw 2 }
set title "loop gain |T|, code 16"
set xlabel "frequency (Hz)"
set ylabel "|T| (dB)"
set logscale x
set format x "1e%T"
set xrange [1e4:1e9]
set yrange [-40:80]
set grid xtics ytics mxtics
set key top right Left reverse
corners = "tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold"
plot for [c in corners] dir."/loop_gain.dat" index c using 1:2 with lines title c
