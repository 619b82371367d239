NEPRA vinramp: vin rises with vddl at 0 (chip power-up order); vout must stay near 0
* nepra with vddl, clk, rst_n and en all at 0; vin ramps 0 -> {vdd} in 10 us and holds
* for 20 us; no load current (the divider alone pulls vout down, the worst case).
* Figure vout_max_v from benches/meas/post.tcl run_vmax. Design review finding R2.
.include cells/nepra.spice
.include $ROOT/build/seq/nepra_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/load.spice
.option method=gear trtol=1 chgtol=1e-16 klu
vvin vin 0 pwl(0 0 10u {vdd})
vvddl vddl 0 0
vrefs vref_s 0 0
rref vref_s vref 10k
rib ibias 0 10k
rclk clk 0 200
rrst rst_n 0 1k
ren en 0 1k
xdut vin 0 vout vddl vref ibias clk rst_n en pg nepra
cpg pg 0 50f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref 0
.control
set num_threads=1
tran 5n 30u 0 20n
let vout = v(vout)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata run_vmax.dat vout
.endc
.end
