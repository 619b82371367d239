NEPRA model bench: the transistor load step, 0.5 -> 5 -> 0.5 mA with 200 ns edges
* As benches/loadstep.spice: nepra_ana enabled, vpd tied to vout, boost_en released at
* 1 us, the load mirror's reference stepped 50 -> 500 -> 50 uA (1:10). @ANA@ is
* nepra_ana's subcircuit alone, so that the netlist's extracted core is what runs.
.include @HEADER@
.include @NETLIST@
.include @ANA@
.include @LOAD@
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
vboost boost_en 0 pwl(0 0 1u 0 1.005u {vddl})
xdut vin 0 vout vout vddl vref ibias vddl vddl boost_en pgc dip nepra_ana
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref pwl(0 50u 10u 50u 10.2u 500u 20u 500u 20.2u 50u)
.control
set num_threads=1
tran 1n 30u 0 5n
let iload = i(vsense)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata tran_step.dat vout iload
.endc
.end
