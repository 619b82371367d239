NEPRA boost_short: thin-oxide stress on the boost's pull-down while vout is shorted
* vout shorted through 1 Ohm for 2 us from a regulating operating point; vx - gp is the
* gate-source voltage of mbp (pfet_01v8_lvt, 1.95 V at most)
.include $ROOT/benches/ana_sch.spice
.include $ROOT/benches/load.spice
.param iload=5e-3
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
xdut vin 0 vout vout vddl vref ibias vddl vddl vddl pgc dip nepra_ana_sch
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref {iload/10}
* short: 5 V NMOS W 2000 / L 0.5 (~0.5 Ohm on) and 1 Ohm, 5 ns gate edges, 1-3 us
vsw sw 0 pwl(0 0 1u 0 1.005u {vdd} 3u {vdd} 3.005u 0)
rshort vout vs2 1
xshort vs2 sw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=40 ad=580 as=580 pd=23.2 ps=123.2
.control
set num_threads=1
op
let x6_short_op = v(vout)
echo "x6_short_op = $&x6_short_op"
tran 0.2n 6u 0 2n
let vxgp = v(xdut.xboost.vx) - v(xdut.xboost.gp)
meas tran vxgp_max max vxgp from=0.9u to=6u
meas tran vout_min min v(vout) from=1u to=3u
echo "x6_vxgp_short = $&vxgp_max"
echo "vout_short_min = $&vout_min"
.endc
.end
