NEPRA dc: output voltage of nepra_ana, enabled, at {vdd} and {iload}
* vpd is tied to vout; vref (1.2 V) and ibias (2 uA) come through 10 kOhm; the load is the
* chip's mirror sink.
* Workaround: a bare .op fails in some mismatch samples at ss, -40 C, vin 2.2 V (Newton on the
* boost's gigaohm gates and picoamp bias chain), and ngspice's transient fallback leaves the
* gates off their replicas. The figure is read instead at the end of an enable from shutdown
* in the sequencer's order, the boost released at 60 us, after vout has settled (about 25 us
* at ss, -40 C); the gates then relax through their pseudo-resistors (about 1 ms at 125 C),
* so the run lasts 5 ms.
vbias bias_en 0 pwl(0 0 0.5u 0 0.505u {vddl})
vpass pass_en 0 pwl(0 0 2u 0 2.005u {vddl})
vboost boost_en 0 pwl(0 0 60u 0 60.005u {vddl})
.include cells/nepra_ana.spice
.include $ROOT/benches/load.spice
.param iload=5e-3
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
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
tran 10n 5m 0 20u
meas tran vout_v find v(vout) at=5m
meas tran vg_v find v(xdut.vg) at=5m
meas tran isense find i(vsense) at=5m
let iload_ma = isense*1000
print iload_ma
.endc
.end
