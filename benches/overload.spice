NEPRA overload: 40 mA for 20 us, then 0.5 mA; pg must come back and vout recover
* 40 mA from 20 to 40 us: past the pass current limit at every corner, so vout
* collapses and the sequencer drops pg and boost_en; then 0.5 mA
.include cells/nepra.spice
.include $ROOT/build/seq/nepra_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/load.spice
.option method=gear trtol=1 chgtol=1e-16 klu
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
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
* iload below is the demand (10x the reference), not what the collapsed sink carries
iref 0 irefm pwl(0 50u 20u 50u 20.2u 4m 40u 4m 40.2u 50u)
vmref irefm iref 0
.control
set num_threads=1
tran 2n 70u 0 20n
let vout = v(vout)
let pg = v(pg)
let iload = 10 * i(vmref)
let pgc = v(xdut.pgc)
let boost_en = v(xdut.boost_en)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata recover.dat vout pg iload pgc boost_en vddl
.endc
.end
