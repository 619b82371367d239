NEPRA shdn: shutdown current, en low, clock running, load off
* nepra from reset with en held low; clk 1 MHz; currents into the vin and vddl pins by
* 0 V sources, averaged over whole clock cycles. Figures from benches/meas/post.tcl shdn.
.include cells/nepra.spice
.include $ROOT/build/seq/nepra_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/load.spice
.option method=gear trtol=1 chgtol=1e-16 klu
vvin vin_s 0 {vdd}
vmvin vin_s vin 0
vvddl vddl_s 0 {vddl}
vmvddl vddl_s vddl 0
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 200
vrst rst_s 0 pwl(0 0 1u 0 1.005u {vddl})
rrst rst_s rst_n 1k
ren en 0 1k
xdut vin 0 vout vddl vref ibias clk rst_n en pg nepra
cpg pg 0 50f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref 0
.control
set num_threads=1
tran 2n 20u 0 20n
let ivin = i(vmvin)
let ivddl = i(vmvddl)
let clk = v(clk)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata shdn.dat ivin ivddl clk vddl
.endc
.end
