NEPRA boost_gmin: the boost's gates against the simulator's gmin and abstol
* nepra_ana enabled, boost_en high, DC at 5 mA. The operating point is taken twice,
* the second time with gmin and abstol a thousand times lower; a gate placed by the
* circuit does not move.
.include $ROOT/benches/ana_sch.spice
.include $ROOT/benches/load.spice
.param iload=5e-3
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
xdut vin 0 vout vout vddl vref ibias vddl vddl vddl pgc dip nepra_ana_sch
cpgc pgc 0 5f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref {iload/10}
.control
set num_threads=1
op
let gn1 = v(xdut.xboost.gn)
let gp1 = v(xdut.xboost.gp)
let vout1 = v(vout)
option gmin=1e-18 abstol=1e-15
op
let gn_move_mv = 1000*abs(v(xdut.xboost.gn) - op1.gn1)
let gp_move_mv = 1000*abs(v(xdut.xboost.gp) - op1.gp1)
let vout_move_mv = 1000*abs(v(vout) - op1.vout1)
if gn_move_mv > gp_move_mv
  let gate_move_mv = gn_move_mv
else
  let gate_move_mv = gp_move_mv
end
print gn_move_mv gp_move_mv vout_move_mv
echo "gate_move_mv = $&gate_move_mv"
.endc
.end
