NEPRA dc: output voltage of nepra_ana, enabled, at {vdd} and {iload}
* bias_en, pass_en and boost_en sit at vddl as the settled sequencer leaves them; vpd
* is tied to vout.
* vref (1.2 V) and ibias (2 uA) come through 10 kOhm; the load is the chip's mirror sink.
.include cells/nepra_ana.spice
.include $ROOT/benches/load.spice
.param iload=5e-3
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
xdut vin 0 vout vout vddl vref ibias vddl vddl vddl pgc nepra_ana
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref {iload/10}
.control
set num_threads=1
op
let vout_v = v(vout)
let vg_v = v(xdut.vg)
let iload_ma = i(vsense)*1000
print vout_v vg_v iload_ma
.endc
.end
