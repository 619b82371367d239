NEPRA loop: loop gain by Tian's method at the pass drain, boost active and held
* The probe sits between vpd (the pass drain, driver side) and vout (load side): Vt in
* series, It into vout. Two AC runs per state; the boost is held by taking boost_en low
* (its gates shorted to their replicas). Run by scripts/opstart.tcl loop: each .op starts
* from the node voltages of benches/settle.spice (@NODESET@) and must need no transient
* fallback; vout and vg are printed at the operating point of each state.
.include @HEADER@
.include @NETLIST@
.include @ANA@
.include @LOAD@
.include @NODESET@
@PARAMS@
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vboost boost_en 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
xdut vin 0 vout vpd vddl vref ibias vddl vddl boost_en pgc dip nepra_ana
cpgc pgc 0 5f
vt vpd vout dc 0 ac 1
it 0 vout dc 0 ac 0
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref {iload/10}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* Newton on the boost's gigaohm gates needs more than the default 100 iterations at
* ss, -40 C (else ngspice falls back to a transient op there)
option itl1=2000
* boost active: op1, ac1 (voltage injection), ac2 (current injection)
op
let vout_op_v = v(vout)
let vg_op_v = v(xdut.vg)
print vout_op_v vg_op_v
ac dec 20 10 1g
alter vt ac=0
alter it ac=1
ac dec 20 10 1g
let va1_re = real(ac1.v(vpd))
let va1_im = imag(ac1.v(vpd))
let vb1_re = real(ac1.v(vout))
let vb1_im = imag(ac1.v(vout))
let it1_re = real(ac1.i(vt))
let it1_im = imag(ac1.i(vt))
let va2_re = real(v(vpd))
let va2_im = imag(v(vpd))
let vb2_re = real(v(vout))
let vb2_im = imag(v(vout))
let it2_re = real(i(vt))
let it2_im = imag(i(vt))
wrdata loop_act.dat va1_re va1_im vb1_re vb1_im it1_re it1_im va2_re va2_im vb2_re vb2_im it2_re it2_im
* boost held: op2, ac3, ac4
alter vboost dc=0
op
let vout_held_op_v = v(vout)
let vg_held_op_v = v(xdut.vg)
print vout_held_op_v vg_held_op_v
alter vt ac=1
alter it ac=0
ac dec 20 10 1g
alter vt ac=0
alter it ac=1
ac dec 20 10 1g
let va1_re = real(ac3.v(vpd))
let va1_im = imag(ac3.v(vpd))
let vb1_re = real(ac3.v(vout))
let vb1_im = imag(ac3.v(vout))
let it1_re = real(ac3.i(vt))
let it1_im = imag(ac3.i(vt))
let va2_re = real(v(vpd))
let va2_im = imag(v(vpd))
let vb2_re = real(v(vout))
let vb2_im = imag(v(vout))
let it2_re = real(i(vt))
let it2_im = imag(i(vt))
wrdata loop_held.dat va1_re va1_im vb1_re vb1_im it1_re it1_im va2_re va2_im vb2_re vb2_im it2_re it2_im
.endc
.end
