# output after the column step in the slowest settling run
if (!exists("data")) data = 'build/plot'
if (!exists("output")) output = 'build/doc/settle.png'
load data.'/settle.gpi'
set terminal png size 720,380
set output output
set title "VOUT after the column step (extracted core, ".where.")" noenhanced
set xlabel "time in the row (us)"
set ylabel "VOUT (V)"
set xrange [3.5:12.5]
set arrow from 4.2, graph 0 to 4.2, graph 1 nohead dt 2 lc rgb "gray50"
set arrow from 9.2, graph 0 to 9.2, graph 1 nohead dt 2 lc rgb "red"
set label "step" at 4.3, graph 0.95
set label "limit" at 9.3, graph 0.95 tc rgb "red"
set key right center font ",9"
set grid
plot data.'/settle_full.dat' using 1:2 with lines lw 2 lc rgb "blue" title "full-scale swing", \
     data.'/settle_below.dat' using 1:2 with lines lw 2 lc rgb "dark-green" title "swing just below the knee"
