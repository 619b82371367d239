NEPRA novin: vin absent, vddl up, en high; pg must stay low
* nepra with vin at 0 V; vddl up, clk running, rst_n released at 1 us, en high at 2 us;
* vref and ibias absent too (their sources sit on vin's side of the chip). Figure
* pg_max_v from benches/meas/post.tcl pgstay. Design review finding R5.
.include cells/nepra.spice
.include $ROOT/build/seq/nepra_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/load.spice
.option method=gear trtol=1 chgtol=1e-16 klu
vvin vin 0 0
vvddl vddl 0 {vddl}
rref vref 0 10k
rib ibias 0 10k
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 200
vrst rst_s 0 pwl(0 0 1u 0 1.005u {vddl})
rrst rst_s rst_n 1k
ven en_s 0 pwl(0 0 2u 0 2.005u {vddl})
ren en_s en 1k
xdut vin 0 vout vddl vref ibias clk rst_n en pg nepra
cpg pg 0 50f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref 0
.control
set num_threads=1
tran 2n 20u 0 20n
let pg = v(pg)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pgstay.dat pg vddl
.endc
.end
