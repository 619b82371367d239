# gnuplot -e "z='RUN/zout.dat'; out='doc/zout.png'" scripts/plot/zout.gp
# columns: frequency, z_5ma, z_01ma (benches/zout.spice)
set terminal pngcairo size 720,360 font ",10"
set output out
set logscale xy
set xrange [1e3:1e7]
set format x "10^{%L}"
set grid
set xlabel "frequency (Hz)"
set ylabel "|Zout| (Ohm)"
set key top left
plot z skip 1 using 1:3 with lines lw 2 title "0.1 mA", z skip 1 using 1:2 with lines lw 2 title "5 mA"
