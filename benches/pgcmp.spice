NEPRA pgcmp: power-good trips at vout
.include cells/nepra_ana.spice
.option klu
* from no supply (uic): supplies and reference up in 1 us, the bias enabled at 2 us
* through 1 kOhm; the record starts at 4 us
vvin vin 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})
vrefs vref_s 0 pwl(0 0 1u 1.2)
vbias bias_s 0 pwl(0 0 2u 0 2.005u {vddl})
rbias bias_s bias_en 1k
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* bias on, pass off; vout through 100 Ohm
* 0.5 mV/us through each trip: the comparator's 0.2-2 us delay moves a trip by < 1 mV
vramp vr 0 pwl(0 1.64 5u 1.64 10u 1.693 90u 1.733 95u 1.78 100u 1.78 105u 1.705 185u 1.665 190u 1.64)
rr vr vout 100
xdut vin 0 vout vout vddl vref ibias bias_en 0 0 pgc dip nepra_ana
* sequencer flip-flop input
cpgc pgc 0 5f
.control
set num_threads=1
save v(vout) v(pgc) v(vddl)
tran 10n 190u 4u 250n uic
let vout = v(vout)
let pgc = v(pgc)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pgcmp.dat vout pgc vddl
.endc
.end
