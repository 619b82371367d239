NEPRA ilim: pass current limit, a slow load ramp and then a 1 Ohm short of vout
.include cells/nepra_ana.spice
.include $ROOT/benches/load.spice
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* boost_en as the sequencer drives it: high while pgc is high (vout above the window's
* falling trip, 1.746 V included), low about 2 us after pgc falls (two synchronised
* cycles), through 1 kOhm
xdut vin 0 vout vout vddl vref ibias vddl vddl boost_en pgc dip nepra_ana
cpgc pgc 0 5f
bpgd pgd_s 0 v = v(pgc)
rpgd pgd_s pgd 2k
cpgd pgd 0 1n
bben boost_s 0 v = v(vddl) * 0.5 * (1 + tanh(40 * (v(pgd) - 0.5 * v(vddl))))
rben boost_s boost_en 1k
vsense vout isink 0
xload vout isink iref 0 nepra_load
* load 1 mA, ramp to 40 mA and back
iref 0 iref pwl(0 100u 10u 100u 90u 4m 100u 100u 140u 100u)
* 1 Ohm short at 140-180 us
rsh vout nsh 1
vssh nsh nsw 0
xsw1 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
xsw2 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
xsw3 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
xsw4 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
xsw5 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
vgsw gsw 0 pwl(0 0 140u 0 140.1u 3.3 180u 3.3 180.1u 0)
.control
set num_threads=1
tran 10n 200u 0 20n
meas tran vout_pre_v find v(vout) at=9u
meas tran vg_pre_v find v(xdut.vg) at=9u
meas tran boost_pre_v find v(boost_en) at=9u
meas tran ilim_a find i(vsense) when v(vout)=1.746 fall=1 td=10u
let ilim_ma = ilim_a*1000
meas tran ish_a avg i(vssh) from=160u to=180u
meas tran ishmax_a max i(vssh) from=160u to=180u
meas tran ishmin_a min i(vssh) from=160u to=180u
meas tran vshort_v avg v(vout) from=160u to=180u
meas tran ipeak_a max i(vssh) from=140u to=160u
meas tran vout_after_v max v(vout) from=180u to=200u
let ishort_ma = ish_a*1000
let ishort_pp_ma = (ishmax_a - ishmin_a)*1000
let ishort_peak_ma = ipeak_a*1000
print ilim_ma ishort_ma ishort_pp_ma ishort_peak_ma vshort_v vout_after_v
.endc
.end
