NEPRA psrr: supply rejection at 5 mA, and how far vg follows vin
* AC on vin; nepra_ana enabled, vpd tied to vout. Run by scripts/opstart.tcl psrr: the .op
* starts from the node voltages of benches/settle.spice (@NODESET@) and must need no
* transient fallback.
.include @HEADER@
.include @NETLIST@
.include @ANA@
.include @LOAD@
.include @NODESET@
@PARAMS@
vvin vin 0 dc {vdd} ac 1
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
.control
set num_threads=1
* Newton on the boost's gigaohm gates needs more than the default 100 iterations at
* ss, -40 C (else ngspice falls back to a transient op there)
option itl1=2000
* the operating point the ratio is taken at
op
let vout_op_v = v(vout)
let vg_op_v = v(xdut.vg)
print vout_op_v vg_op_v
ac dec 20 1k 100meg
let vout_re = real(v(vout))
let vout_im = imag(v(vout))
let vin_re = real(v(vin))
let vin_im = imag(v(vin))
let vg_re = real(v(xdut.vg))
let vg_im = imag(v(xdut.vg))
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata psrr.dat vout_re vout_im vin_re vin_im vg_re vg_im
.endc
.end
