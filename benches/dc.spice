NEPRA dc: output voltage of nepra_ana, enabled, at {vdd} and {iload}
* vpd is tied to vout; vref (1.2 V) and ibias (2 uA) come through 10 kOhm; the load is the
* chip's mirror sink.
* Workaround: a bare .op fails in some mismatch samples at ss, -40 C, vin 2.2 V (Newton on the
* boost's gigaohm gates and picoamp bias chain), and ngspice's transient fallback leaves the
* gates off their replicas. The figure is read instead at the end of an enable from shutdown
* in the sequencer's order, the boost released at 40 us with vout settled (about 25 us at
* ss, -40 C). vout_drift_mv, vout's move over the last 50 us, shows that the run has
* settled (its rows hold it under 0.2 mV).
* enables through 1 kOhm with 5 ns edges
vbias bias_s 0 pwl(0 0 2u 0 2.005u {vddl})
rbias bias_s bias_en 1k
vpass pass_s 0 pwl(0 0 3.5u 0 3.505u {vddl})
rpass pass_s pass_en 1k
vboost boost_s 0 pwl(0 0 40u 0 40.005u {vddl})
rboost boost_s boost_en 1k
.include cells/nepra_ana.spice
.include $ROOT/benches/load.spice
.param iload=5e-3
* from no supply (uic): supplies and reference up in 1 us, as benches/settle.spice
vvin vin 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})
vrefs vref_s 0 pwl(0 0 1u 1.2)
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
xdut vin 0 vout vout vddl vref ibias bias_en pass_en boost_en pgc dip nepra_ana
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref {iload/10}
.control
set num_threads=1
option klu method=gear
save v(vout) v(xdut.vg) i(vsense)
tran 10n 150u 0 1u uic
meas tran vout_v find v(vout) at=150u
meas tran vout_100u find v(vout) at=100u
meas tran vg_v find v(xdut.vg) at=150u
meas tran isense find i(vsense) at=150u
let vout_drift_mv = 1000 * abs(vout_v - vout_100u)
let iload_ma = isense*1000
print vout_drift_mv iload_ma
.endc
.end
