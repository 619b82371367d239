NEPRA pgov: the over-voltage side of power-good, with the boost held and then running
.include cells/nepra_ana.spice
.option klu
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* bias on, pass off; vout through 100 Ohm at 0.5 mV/us through each trip
* boost held up to 180 us: trip and release; then running: the same excursion
vramp vr 0 pwl(0 1.80 5u 1.80 10u 1.835 90u 1.875 95u 1.88 100u 1.88 105u 1.855 175u 1.82 180u 1.80
+ 190u 1.80 200u 1.88 210u 1.88 220u 1.80)
rr vr vout 100
* enables through 1 kOhm with 5 ns edges
vbias bias_s 0 {vddl}
rbias bias_s bias_en 1k
vboost boost_s 0 pwl(0 0 182u 0 182.005u {vddl})
rboost boost_s boost_en 1k
xdut vin 0 vout vout vddl vref ibias bias_en 0 boost_en pgc dip nepra_ana
* sequencer flip-flop input
cpgc pgc 0 5f
.control
set num_threads=1
save v(vout) v(pgc) v(vddl)
tran 10n 220u 0 250n
let thr = 0.5 * v(vddl)[0]
meas tran ov_rise_v find v(vout) when v(pgc)=$&thr fall=1 from=5u to=180u
meas tran ov_fall_v find v(vout) when v(pgc)=$&thr rise=1 from=95u to=180u
let ov_hyst_mv = 1000 * (ov_rise_v - ov_fall_v)
print ov_hyst_mv
meas tran pgc_run_min min v(pgc) from=185u to=220u
let pgc_run_frac = pgc_run_min / v(vddl)[0]
print pgc_run_frac
.endc
.end
