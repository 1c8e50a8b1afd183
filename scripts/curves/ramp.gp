# the ramp at tt, third period
if (!exists("dir")) dir = "build/curves"
if (!exists("out")) out = "doc/ramp.png"
set terminal pngcairo size 800,500 background "white" font "sans,11" noenhanced
set output out
set title "1 MHz sense ramp 20 -> 80 mV, tt"
set xlabel "time in the period (ns)"
set ylabel "V"
set autoscale xfix
set grid
set key top left Left reverse
plot dir."/ramp.dat" using 1:2 with lines lc rgb "#1f4e9c" lw 2 title "OUT", \
     "" using 1:(0.4 + 5.0*$3) with lines lc rgb "#c0392b" lw 2 title "0.4 V + 5 V(gen)"
