# gnuplot -e "n='RUN/noise.dat'; out='doc/noise.png'" scripts/plot/noise.gp
# columns: frequency, en in V/sqrt(Hz) (benches/noise.spice)
set terminal pngcairo size 720,360 font ",10"
set output out
set logscale xy
set xrange [10:1e5]
set format x "10^{%L}"
set grid
set xlabel "frequency (Hz)"
set ylabel "output noise (nV/sqrt(Hz))"
unset key
plot n skip 1 using 1:($2*1e9) with lines lw 2
