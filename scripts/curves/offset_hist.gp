# input offset over the mismatch set, before and after the trim
if (!exists("dir")) dir = "build/curves"
if (!exists("out")) out = "doc/offset_hist.png"
set terminal pngcairo size 800,500 background "white" font "sans,11" noenhanced
set output out
file = dir."/offset_hist.dat"
stats file index "before" using 1 nooutput
nb = STATS_records
stats file index "after" using 1 nooutput
na = STATS_records
w = 0.25
bin(x) = w*(floor(x/w) + 0.5)
set title (nb == na ? sprintf("input offset, %d parts", nb) : \
    sprintf("input offset, %d parts before trim, %d after", nb, na))
set xlabel "offset at the sense input (mV)"
set ylabel "parts"
set offsets w, w, 0, 0
set yrange [0:*]
# whole parts on the count axis
m = nb > na ? nb : na
set ytics 0, (m <= 10 ? 1 : m <= 25 ? 2 : m <= 60 ? 5 : 10)
set boxwidth w
set style fill transparent solid 0.3 border
set grid
set key top left Left reverse
plot file index "before" using (bin($1)):(1) smooth frequency with boxes lc rgb "#1f4e9c" lw 2 \
         title "before trim (code 16)", \
     file index "after" using (bin($1)):(1) smooth frequency with boxes lc rgb "#c0392b" lw 2 \
         title "after trim, 27 C (abs + noise)"
