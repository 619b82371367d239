NEPRA ilim: pass current limit, a slow load ramp and then a 1 Ohm short of vout
.include cells/nepra_ana.spice
.include $ROOT/benches/load.spice
* from no supply (uic): supplies and reference up in 1 us, enabled in the sequencer's
* order, the ramp at 50 us with vout settled (about 25 us at ss, -40 C)
vvin vin 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})
vrefs vref_s 0 pwl(0 0 1u 1.2)
vbias bias_s 0 pwl(0 0 2u 0 2.005u {vddl})
rbias bias_s bias_en 1k
vpass pass_s 0 pwl(0 0 3.5u 0 3.505u {vddl})
rpass pass_s pass_en 1k
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* boost_en as the sequencer drives it: high while pgc is high (vout above the window's
* falling trip, 1.746 V included), low about 2 us after pgc falls (two synchronised
* cycles), through 1 kOhm
xdut vin 0 vout vout vddl vref ibias bias_en pass_en boost_en pgc dip nepra_ana
cpgc pgc 0 5f
bpgd pgd_s 0 v = v(pgc)
rpgd pgd_s pgd 2k
cpgd pgd 0 1n
bben boost_s 0 v = v(vddl) * 0.5 * (1 + tanh(40 * (v(pgd) - 0.5 * v(vddl))))
rben boost_s boost_en 1k
vsense vout isink 0
xload vout isink iref 0 nepra_load
* load 1 mA, ramp to 40 mA and back
iref 0 iref pwl(0 100u 50u 100u 130u 4m 140u 100u 180u 100u)
* 1 Ohm short at 180-220 us
rsh vout nsh 1
vssh nsh nsw 0
xsw1 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
xsw2 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
xsw3 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
xsw4 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
xsw5 nsw gsw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=411.6 ps=451.6
vgsw gsw 0 pwl(0 0 180u 0 180.1u 3.3 220u 3.3 220.1u 0)
.control
set num_threads=1
tran 10n 240u 0 20n uic
meas tran vout_pre_v find v(vout) at=49u
meas tran vg_pre_v find v(xdut.vg) at=49u
meas tran boost_pre_v find v(boost_en) at=49u
meas tran ilim_a find i(vsense) when v(vout)=1.746 fall=1 td=50u
let ilim_ma = ilim_a*1000
meas tran ish_a avg i(vssh) from=200u to=220u
meas tran ishmax_a max i(vssh) from=200u to=220u
meas tran ishmin_a min i(vssh) from=200u to=220u
meas tran vshort_v avg v(vout) from=200u to=220u
meas tran ipeak_a max i(vssh) from=180u to=200u
meas tran vout_after_v max v(vout) from=220u to=240u
let ishort_ma = ish_a*1000
let ishort_pp_ma = (ishmax_a - ishmin_a)*1000
let ishort_peak_ma = ipeak_a*1000
print ilim_ma ishort_ma ishort_pp_ma ishort_peak_ma vshort_v vout_after_v
.endc
.end
