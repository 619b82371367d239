NEPRA short: vout shorted to ground through 1 Ohm for {tshort} after power-good, then released
* rows: back within 1.746-1.854 V within 25 us of the release; pg and boost_en never high out
* of it; no peak over 1.9 V on the release
.include cells/nepra.spice
.include $ROOT/build/seq/nepra_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/load.spice
.param iload=5e-3
.param tshort=10u
.option method=gear trtol=1 chgtol=1e-16 klu
* from no supply (uic): supplies and reference up in 1 us, reset released at 1 us; the
* record starts at 1.5 us, with the supplies steady
vvin vin 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})
vrefs vref_s 0 pwl(0 0 1u 1.2)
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
iref 0 iref {iload/10}
* short from 28 us, after pg (16.5 us at tt, 23.5 us at slow_cold): 5 V NMOS W 2000 / L 0.5
* (~0.5 Ohm on) and 1 Ohm
vsw sw 0 pwl(0 0 28u 0 28.02u {vdd} {28u+tshort} {vdd} {28.02u+tshort} 0)
vshort vout vs1 0
rshort vs1 vs2 1
xshort vs2 sw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=40 ad=580 as=580 pd=23.2 ps=123.2
.control
set num_threads=1
* 26 us after the release of the longest short
tran 2n 64u 1.5u 20n uic
meas tran ishort_a avg i(vshort) from=28.1u to=29.9u
let ishort_ma = ishort_a * 1000
echo "ishort_ma = $&ishort_ma"
let vout = v(vout)
let pg = v(pg)
let boost_en = v(xdut.boost_en)
let sw = v(sw)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata short.dat vout pg boost_en sw vddl
.endc
.end
