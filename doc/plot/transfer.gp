# transfer of the channel at tt, drawn by make from the runs in build/signoff
if (!exists("data")) data = 'build/plot'
if (!exists("output")) output = 'build/doc/transfer.png'
set terminal png size 720,420
set output output
set multiplot layout 1,2 title "ATALUM transfer at tt (extracted core)"

ideal(x, g1, g2, e) = x <= e ? g1 * x : g1 * e + g2 * (x - e)
set xlabel "column swing (V)"
set ylabel "output swing (V)"
set xrange [0:1.2]
set yrange [0:1.9]
set key right bottom font ",9"
set grid

set title "range L"
plot ideal(x, 4.0, 1.0, 0.25) title "two-segment transfer" lt rgb "gray50", \
     data.'/transfer_0.dat' using 1:2 title "sccore, transfer bench" pt 7 ps 1.2 lc rgb "blue", \
     data.'/channel_0.dat' using 1:2 title "whole channel, channel bench" pt 6 ps 2 lc rgb "red"

set title "range H"
set yrange [0:1.2]
plot ideal(x, 2.0, 0.5, 0.40) title "two-segment transfer" lt rgb "gray50", \
     data.'/transfer_1.dat' using 1:2 title "sccore, transfer bench" pt 7 ps 1.2 lc rgb "blue", \
     data.'/channel_1.dat' using 1:2 title "whole channel, channel bench" pt 6 ps 2 lc rgb "red"
unset multiplot
