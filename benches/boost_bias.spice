NEPRA boost_bias: boost gates against their replicas, and the boost's net DC current into vg
.include $ROOT/benches/ana_sch.spice
.include $ROOT/benches/load.spice
.param iload=5e-3
* gate1/rep1 gn against rn, gate2/rep2 gp against rp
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
.control
set num_threads=1
op
let gate1 = v(xdut.xboost.gn)
let rep1 = v(xdut.xboost.rn)
let gate2 = v(xdut.xboost.gp)
let rep2 = v(xdut.xboost.rp)
let idc_vg = @m.xdut.xboost.xmpm2.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xboost.xmnm2.msky130_fd_pr__nfet_05v0_nvt[id]
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata boost_bias.dat gate1 rep1 gate2 rep2 idc_vg
.endc
.end
