NEPRA loadstep: 0.5 -> 5 -> 0.5 mA with 200 ns edges, boost active (boost = 1) or held (boost = 0)
* Enabled in the sequencer's order after power-up, as dc is: a bare .op needs ngspice's
* transient fallback at ss, -40 C and leaves the boost's gates off their replicas (vout at
* 0.96 V). The record starts at 50 us; vout and vg are printed just before the first step.
.include cells/nepra_ana.spice
.include $ROOT/benches/load.spice
.param boost=1
* from no supply (uic): supplies and reference up in 1 us, as benches/settle.spice
vvin vin 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})
vrefs vref_s 0 pwl(0 0 1u 1.2)
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* enables through 1 kOhm with 5 ns edges: bias at 2 us, pass 1.5 us later, the boost released at
* 40 us with vout settled (about 25 us at ss, -40 C); boost = 0 holds it
vbias bias_s 0 pwl(0 0 2u 0 2.005u {vddl})
rbias bias_s bias_en 1k
vpass pass_s 0 pwl(0 0 3.5u 0 3.505u {vddl})
rpass pass_s pass_en 1k
vboost boost_s 0 pwl(0 0 40u 0 40.005u {boost*vddl})
rboost boost_s boost_en 1k
xdut vin 0 vout vout vddl vref ibias bias_en pass_en boost_en pgc dip nepra_ana
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
* 1:10 mirror reference
iref 0 iref pwl(0 50u 60u 50u 60.2u 500u 70u 500u 70.2u 50u)
.control
set num_threads=1
tran 1n 80u 50u 5n uic
meas tran vout_pre_v find v(vout) at=59.9u
meas tran vg_pre_v find v(xdut.vg) at=59.9u
let iload = i(vsense)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loadstep.dat vout iload
.endc
.end
