NEPRA model bench: the transistor load step, 0.5 -> 5 -> 0.5 mA with 200 ns edges
* As benches/loadstep.spice: nepra_ana enabled from shutdown in the sequencer's order
* (enables through 1 kOhm with 5 ns edges, boost_en released at 40 us), vpd tied to vout,
* the load mirror's reference stepped 50 -> 500 -> 50 uA (1:10) at 60 and 70 us, the record
* from 50 us. @ANA@ is nepra_ana's subcircuit alone, so that the netlist's extracted core
* is what runs.
.include @HEADER@
.include @NETLIST@
.include @ANA@
.include @LOAD@
* from no supply (uic): supplies and reference up in 1 us, as benches/settle.spice
vvin vin 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})
vrefs vref_s 0 pwl(0 0 1u 1.2)
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
vbias bias_s 0 pwl(0 0 2u 0 2.005u {vddl})
rbias bias_s bias_en 1k
vpass pass_s 0 pwl(0 0 3.5u 0 3.505u {vddl})
rpass pass_s pass_en 1k
vboost boost_s 0 pwl(0 0 40u 0 40.005u {vddl})
rboost boost_s boost_en 1k
xdut vin 0 vout vout vddl vref ibias bias_en pass_en boost_en pgc dip nepra_ana
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref pwl(0 50u 60u 50u 60.2u 500u 70u 500u 70.2u 50u)
.control
set num_threads=1
tran 1n 80u 50u 5n uic
meas tran vout_pre_v find v(vout) at=59.9u
let iload = i(vsense)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata tran_step.dat vout iload
.endc
.end
