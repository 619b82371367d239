# gnuplot -e "light='loop_01ma.dat'; heavy='loop_5ma.dat'; out='doc/loop.png'" scripts/plot/loop.gp
# columns: freq, t_act_db, t_act_deg, t_held_db, t_held_deg (scripts/plotdata.tcl loop)
set terminal pngcairo size 720,520 font ",10"
set output out
set multiplot layout 2,1 margins 0.1,0.97,0.09,0.96 spacing 0,0.04
set logscale x
set xrange [10:1e9]
set format x ""
set grid
set ylabel "|T| (dB)"
set key top right
plot light using 1:2 with lines lw 2 lc 1 title "0.1 mA, boost active", \
     heavy using 1:2 with lines lw 2 lc 2 title "5 mA, boost active", \
     light using 1:4 with lines lw 1 dt 2 lc 1 title "0.1 mA, boost held", \
     heavy using 1:4 with lines lw 1 dt 2 lc 2 title "5 mA, boost held", \
     0 with lines lc rgb "black" notitle
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "arg T (deg)"
set yrange [-360:90]
set ytics 45
unset key
plot light using 1:3 with lines lw 2 lc 1, heavy using 1:3 with lines lw 2 lc 2, \
     light using 1:5 with lines lw 1 dt 2 lc 1, heavy using 1:5 with lines lw 1 dt 2 lc 2, \
     -180 with lines lc rgb "black"
unset multiplot
