NEPRA reg: line and load regulation of nepra_ana, enabled, from operating points
* bias_en, pass_en and boost_en at vddl, vpd tied to vout; vref and ibias behind 10 kOhm;
* the load is the chip's mirror sink (1:10). Line: vin 2.2 and 3.6 V at 5 mA and at
* 0.1 mA. Load: 0.1 and 5 mA at the corner's vin. One operating point each.
* Run by scripts/opstart.tcl reg: the .op starts from the node voltages of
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
.control
set num_threads=1
* Newton on the boost's gigaohm gates needs more than the default 100 iterations at
* ss, -40 C (else ngspice falls back to a transient op there)
option itl1=2000
set numdgt=15
* each point's values are kept in variables (every op makes a new plot), vout as uV
* from 1.8 V and the load in uA: a variable holds six digits
* load first, at the corner's vin
op
let vout_op_v = v(vout)
let vg_op_v = v(xdut.vg)
print vout_op_v vg_op_v
let x = (v(vout) - 1.8)*1e6
set vh = "$&x"
let x = i(vsense)*1e6
set ih = "$&x"
alter iref dc=10u
op
let x = (v(vout) - 1.8)*1e6
set vl = "$&x"
let x = i(vsense)*1e6
set il = "$&x"
* line at 0.1 mA, then at 5 mA
alter vvin dc=2.2
op
let x = (v(vout) - 1.8)*1e6
set v22l = "$&x"
alter vvin dc=3.6
op
let x = (v(vout) - 1.8)*1e6
set v36l = "$&x"
alter iref dc=500u
op
let x = (v(vout) - 1.8)*1e6
set v36h = "$&x"
alter vvin dc=2.2
op
let x = (v(vout) - 1.8)*1e6
set v22h = "$&x"
setplot const
let line_5ma_mv_v = 1e-3*(($v36h) - ($v22h))/1.4
let line_01ma_mv_v = 1e-3*(($v36l) - ($v22l))/1.4
let load_mv_ma = (($vl) - ($vh))/(($ih) - ($il))
let vout_01ma_v = 1.8 + 1e-6*($vl)
let vout_5ma_v = 1.8 + 1e-6*($vh)
print line_5ma_mv_v line_01ma_mv_v load_mv_ma vout_01ma_v vout_5ma_v
.endc
.end
