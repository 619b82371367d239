NEPRA stepsys: legal load steps after power-good must leave pg and boost_en high
.include cells/nepra.spice
.include $ROOT/build/seq/nepra_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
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
ven en_s 0 pwl(0 0 2u 0 2.005u {vddl})
ren en_s en 1k
xdut vin 0 vout vddl vref ibias clk rst_n en pg nepra
cpg pg 0 50f
vsense vout isink 0
xload vout isink iref 0 nepra_load
* four 0.5 -> 5 mA pairs, 0-0.75 us after a clock edge
iref 0 iref pwl(0 50u 22.5u 50u 22.7u 500u 25.5u 500u 25.7u 50u 28.75u 50u 28.95u 500u 31.75u 500u 31.95u 50u 35u 50u 35.2u 500u 38u 500u 38.2u 50u 41.25u 50u 41.45u 500u 44.25u 500u 44.45u 50u)
.include $ROOT/benches/load.spice
.control
set num_threads=1
tran 2n 48u 0 20n
let vout = v(vout)
let pg = v(pg)
let boost_en = v(xdut.boost_en)
let iload = i(vsense)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata holdhigh.dat vout pg boost_en iload vddl
.endc
.end
