* nepra_ovr: over-voltage pull-up of vg while the boost is held
.subckt nepra_ovr vin vss vout vg ovtap vref ibias pass_en_h boost_en_h
* boost_en_h inverse
xi1p bb boost_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1n bb boost_en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tail 20 uA from the ibias diode (10 of its W 2 / L 4), on with pass_en_h and bb
* Its speed, not its precision, is what counts; it is off while the boost runs (no Iq).
xmt t1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xse1 t2 pass_en_h t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xse2 tl bb t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input x: ovtap at DC, all of vout's fast rise through cx (lead)
* rx cx ~200 ns: a recovery's rise (~0.2 us) counts 1:1 and trips early; the soft
* start's 0.3 V/us moves x by < 25 mV more than ovtap
* hazard: rx and cx also lead ovtap, and through the divider fb (-2.2 deg at 5 mA, tt):
* the native switches open them while the boost runs
xsw1 ovtap pass_en_h xs1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 xs1 bb xs vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrx xs x vss sky130_fd_pr__res_high_po w=0.35 l=200
* DC path for x while the switches are open: 1 MOhm, ~6% of the divider's lead through rx
xrh ovtap xs vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcx x vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* native pair W 8 / L 1, fast; 8 um2 for offset
xm1 h x tl vss sky130_fd_pr__nfet_05v0_nvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 p2 vref tl vss sky130_fd_pr__nfet_05v0_nvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror 1 : 1.25, trip ~12 mV above ovtap's (1 uA out at 1.862-1.866 V at vout)
* h stays at vin, the pull-up off, until x passes vref by ~8 mV
* W/L 80: at W 4 / L 1, vin 2.2 V, -40 C, p2 left the pair no Vds and the pull-up held
* vout at 1.763 V; W/L 200 (as the comparator's) slows h (1.87 V peak at tt)
xp2 p2 p2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2c h p2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
* output diode and pull-up into vg, 1 : 10, at most ~0.2 mA
* 10x: the pass must fall from ~8 to 0.5 mA within the 200 ns edge; 5x peaks at 1.96 V
xpd h h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu vg h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* off: h to vin
xso1 h pass_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xso2 h bb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nepra_ovr
