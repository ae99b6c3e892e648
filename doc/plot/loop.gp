# loop gain by double injection in the state with the lowest phase margin
if (!exists("data")) data = 'build/plot'
if (!exists("output")) output = 'build/doc/loop.png'
load data.'/loop.gpi'
set terminal png size 720,460
set output output
set multiplot layout 2,1 title "loop gain (extracted core, ".where.")" font ",10" noenhanced
set logscale x
set format x "10^{%L}"
set xrange [1e3:1e9]
set grid
set lmargin 10
unset key
set ylabel "|T| (dB)"
plot data.'/loop.dat' using 1:2 with lines lw 2 lc rgb "blue", 0 lc rgb "gray50"
set ylabel "phase (degrees)"
set xlabel "frequency (Hz)"
plot data.'/loop.dat' using 1:3 with lines lw 2 lc rgb "blue"
unset multiplot
