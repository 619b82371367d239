NEPRA dropout: vin - vout at 5 mA where vout has fallen 1% below its value at vin 3.0 V
* nepra_ana enabled, vpd tied to vout, the chip's mirror sink at 5 mA; vref and ibias
* behind 10 kOhm. vin is found by bisection between the 1% point itself and 3.0 V, one
* operating point a step, to 0.3 mV (a DC sweep needs gmin stepping at every point,
* ~5 s each).
* Run by scripts/opstart.tcl dropout: the .op starts from the node voltages of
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
op
let vout_op_v = v(vout)
let vg_op_v = v(xdut.vg)
print vout_op_v vg_op_v
alter vvin dc=3.0
op
* as uV from 1.8 V: a variable holds six digits
let x = (v(vout) - 1.8)*1e6
set v30 = "$&x"
* search vectors live in the const plot: every op makes a new plot
setplot const
let target = 1.8 + 1e-6*($v30) - 0.018
let lo = target
let hi = 3.0
alter vvin dc=$&lo
op
if v(vout) >= target
  echo "dropout: vout above its 1% point with vin at that point"
  quit 1
end
setplot const
let k = 0
while k < 12
  let mid = (lo + hi)/2
  alter vvin dc=$&mid
  op
  if v(vout) < target
    setplot const
    let lo = mid
  else
    setplot const
    let hi = mid
  end
  let k = k + 1
end
let vout_30_v = 1.8 + 1e-6*($v30)
let vin_do_v = (lo + hi)/2
let dropout_mv = 1000*(vin_do_v - target)
print vout_30_v vin_do_v dropout_mv
.endc
.end
