# gnuplot -e "act='RUN/loadstep.dat'; held='RUN/loadstep.dat'; out='doc/loadstep.png'" scripts/plot/loadstep.gp
set terminal pngcairo size 720,420 font ",10"
set output out
set multiplot layout 2,1 margins 0.1,0.97,0.1,0.95 spacing 0,0.04
set grid
set xrange [58:78]
set format x ""
set ylabel "vout (V)"
set key bottom right
plot act skip 1 using ($1*1e6):2 with lines lw 2 title "boost active", \
     held skip 1 using ($1*1e6):2 with lines lw 2 dt 2 title "boost held"
set format x "%g"
set xlabel "time (us)"
set ylabel "load (mA)"
set yrange [0:6]
set size ratio 0
unset key
plot act skip 1 using ($1*1e6):($3*1e3) with lines lw 2 lc rgb "black"
unset multiplot
