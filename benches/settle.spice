NEPRA settle: nepra_ana enabled from shutdown in the sequencer's order, for an operating point
* The node voltages at the end (wrnodev) become the .nodeset of the deck that follows, so
* that its .op is the regulating one and needs no transient fallback. @ANA@ is nepra_ana's
* subcircuit alone, so that the netlist's extracted core is what runs.
* It starts from no supply (uic), as at power-up: the shutdown state's own operating point
* holds gigaohm nodes by leakage alone and needed the transient fallback at ss, -40 C.
.include @HEADER@
.include @NETLIST@
.include @ANA@
.include @LOAD@
@PARAMS@
* supplies and reference up in 1 us
vvin vin 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})
vrefs vref_s 0 pwl(0 0 1u 1.2)
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* enables through 1 kOhm with 5 ns edges; the boost released at 40 us with vout settled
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
iref 0 iref {iload/10}
.control
set num_threads=1
option klu method=gear
tran 10n 60u 0 50n uic
meas tran vout_settle_v find v(vout) at=60u
meas tran vg_settle_v find v(xdut.vg) at=60u
wrnodev settle.ic
.endc
.end
