# knee position of each mismatch sample at tt
if (!exists("data")) data = 'build/plot'
if (!exists("output")) output = 'build/doc/knee.png'
set terminal png size 720,340
set output output
set multiplot layout 1,2 title "knee position less its breakpoint, 30 mismatch samples at tt (extracted core)" font ",10"
width = 0.25
bin(x) = width * floor(x / width) + width / 2
set boxwidth width * 0.9
set style fill solid 0.6
set xlabel "mV at the column line"
set ylabel "samples"
set xrange [-5:10]
set yrange [0:*]
set grid ytics
unset key
set title "range L"
plot data.'/knee_0.dat' using (bin($1)):(1.0) smooth freq with boxes lc rgb "blue"
set title "range H"
plot data.'/knee_1.dat' using (bin($1)):(1.0) smooth freq with boxes lc rgb "blue"
unset multiplot
