NEPRA zout: output impedance of nepra_ana against frequency at 5 mA and 0.1 mA
* bias_en, pass_en and boost_en at vddl, vpd tied to vout; vref and ibias behind
* 10 kOhm; the chip's mirror sink carries the load. An AC current of 1 A into vout:
* |v(vout)| reads as ohms.
* Run by scripts/opstart.tcl zout: the .op starts from the node voltages of
* benches/settle.spice (@NODESET@) and must need no transient fallback.
.include @HEADER@
.include @NETLIST@
.include @ANA@
.include @LOAD@
.include @NODESET@
@PARAMS@
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
xdut vin 0 vout vout vddl vref ibias vddl vddl vddl pgc dip nepra_ana
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref {iload/10}
iz 0 vout dc 0 ac 1
.control
set num_threads=1
* Newton on the boost's gigaohm gates needs more than the default 100 iterations at
* ss, -40 C (else ngspice falls back to a transient op there)
option itl1=2000
* the operating point, 5 mA
alter iref dc=500u
op
let vout_op_v = v(vout)
let vg_op_v = v(xdut.vg)
print vout_op_v vg_op_v
ac dec 20 1k 10meg
meas ac z_5ma_10k_ohm find vm(vout) at=10e3
meas ac z_5ma_100k_ohm find vm(vout) at=100e3
meas ac z_5ma_1m_ohm find vm(vout) at=1e6
* 0.1 mA
alter iref dc=10u
ac dec 20 1k 10meg
meas ac z_01ma_10k_ohm find vm(vout) at=10e3
meas ac z_01ma_100k_ohm find vm(vout) at=100e3
meas ac z_01ma_1m_ohm find vm(vout) at=1e6
let z_5ma = mag(ac1.v(vout))
let z_01ma = mag(v(vout))
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata zout.dat z_5ma z_01ma
.endc
.end
