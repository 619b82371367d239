NEPRA pgcmp: power-good trips at vout
.include cells/nepra_ana.spice
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* bias on, pass off; vout through 100 Ohm
* 0.5 mV/us through each trip: the comparator's 0.2-2 us delay moves a trip by < 1 mV
* lower trips first (read by post.tcl), then the upper ones
vramp vr 0 pwl(0 1.64 5u 1.64 10u 1.69 100u 1.735 105u 1.78 110u 1.78 115u 1.715 205u 1.67 210u 1.64
+ 215u 1.80 220u 1.825 320u 1.875 325u 1.88 330u 1.88 335u 1.865 435u 1.815 440u 1.80 445u 1.80)
rr vr vout 100
xdut vin 0 vout vout vddl vref ibias vddl 0 0 pgc nepra_ana
* sequencer flip-flop input
cpgc pgc 0 5f
.control
set num_threads=1
save v(vout) v(pgc) v(vddl)
tran 10n 445u 0 250n
let vout = v(vout)
let pgc = v(pgc)
let thr = 0.5 * v(vddl)[0]
meas tran ov_rise_v find v(vout) when v(pgc)=$&thr fall=1 from=220u
meas tran ov_fall_v find v(vout) when v(pgc)=$&thr rise=1 from=330u
let ov_hyst_mv = 1000 * (ov_rise_v - ov_fall_v)
print ov_hyst_mv
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pgcmp.dat vout pgc
.endc
.end
