NEPRA pgcmp: power-good trips at vout
.include cells/nepra_ana.spice
.option klu
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* bias on, pass off; vout through 100 Ohm
* 0.5 mV/us through each trip: the comparator's 0.2-2 us delay moves a trip by < 1 mV
vramp vr 0 pwl(0 1.64 5u 1.64 10u 1.693 90u 1.733 95u 1.78 100u 1.78 105u 1.705 185u 1.665 190u 1.64)
rr vr vout 100
xdut vin 0 vout vout vddl vref ibias vddl 0 0 pgc dip nepra_ana
* sequencer flip-flop input
cpgc pgc 0 5f
.control
set num_threads=1
save v(vout) v(pgc) v(vddl)
tran 10n 190u 0 250n
let vout = v(vout)
let pgc = v(pgc)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pgcmp.dat vout pgc vddl
.endc
.end
