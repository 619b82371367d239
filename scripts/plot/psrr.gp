# gnuplot -e "tt='psrr_tt.dat'; sc='psrr_slow_cold.dat'; fh='psrr_fast_hot.dat'; out='doc/psrr.png'" scripts/plot/psrr.gp
# columns: freq, psrr_db (scripts/plotdata.tcl psrr)
set terminal pngcairo size 720,360 font ",10"
set output out
set logscale x
set xrange [1e3:1e8]
set format x "10^{%L}"
set grid
set xlabel "frequency (Hz)"
set ylabel "PSRR at 5 mA (dB)"
set key top right
plot tt using 1:2 with lines lw 2 title "tt, 3.0 V, 27 C", \
     sc using 1:2 with lines lw 2 title "slow\\_cold, 2.2 V, -40 C", \
     fh using 1:2 with lines lw 2 title "fast\\_hot, 3.6 V, 125 C", \
     "-" using 1:2 with points pt 7 ps 1.2 lc rgb "red" title "limit 25 dB at 100 kHz"
1e5 25
e
