# gnuplot -e "sys='RUN/system.dat'; out='doc/startup.png'" scripts/plot/startup.gp
# columns: time, vout, en, pg, pgc, boost_en, clk, ivin, ivddl, iload, vddl (benches/system.spice)
set terminal pngcairo size 720,460 font ",10"
set output out
set multiplot layout 2,1 margins 0.1,0.97,0.1,0.96 spacing 0,0.04
set grid
set xrange [0:30]
set format x ""
set ylabel "vout (V)"
set yrange [-0.1:2.0]
unset key
plot sys skip 1 using ($1*1e6):2 with lines lw 2 lc rgb "#6a0dad"
set format x "%g"
set xlabel "time (us)"
unset ylabel
set yrange [-0.3:10]
set ytics ("pg" 0, "boost\\_en" 2.5, "pgc" 5, "en" 7.5)
plot sys skip 1 using ($1*1e6):4 with lines lw 2 lc rgb "#006400", \
     sys skip 1 using ($1*1e6):($6+2.5) with lines lw 1 lc rgb "#b8860b", \
     sys skip 1 using ($1*1e6):($5+5) with lines lw 1 lc rgb "#1f77b4", \
     sys skip 1 using ($1*1e6):($3+7.5) with lines lw 1 lc rgb "black"
unset multiplot
