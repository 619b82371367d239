NEPRA model bench: the core's EA and boost into a held vg, the pass's gate node, the output node
* Parameters from the script: vgop and vghi (vg carrying 0.5 and 5 mA at vout 1.8 V), vo.
* c1: the core with the boost held (gates at their replicas): the EA's current into vg
* against fb (a slow transient ramp: a DC sweep needs gmin stepping at every point) and
* its admittance at vg (ac 1). c2: the core with the boost active: vout ramped down and up
* through Cc (transient) and driven by ac 1 (gate coupling, its decay, the core's load on
* vout). pa, pb: the pass with ac 1 on vg and on vpd. lo: the chip's load. fo: the
* divider and Cout.
.include @HEADER@
.include @NETLIST@
.include @LOAD@
.param vgop=@VGOP@ vghi=@VGHI@ vo=1.8
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vben ben 0 {vdd}
vpen pen 0 {vdd}
vboff boff 0 0
vbon bon 0 {vdd}
* references as in the load-step bench
vrefs vref_s 0 1.2
rref1 vref_s vref1 10k
rref2 vref_s vref2 10k
iib1 0 ib1_s 2u
rib1 ib1_s ibias1 10k
iib2 0 ib2_s 2u
rib2 ib2_s ibias2 10k
* divider taps held at their 1.8 V values
vpgt pgt 0 {vo*40/57}
vpgth pgth 0 {vo*40.5/57}
vovt ovt 0 {vo*37/57}
vovth ovth 0 {vo*37.25/57}
vdpt dpt 0 {vo*51/57}
* c1: EA curve
vfb1 fb1 0 pwl(0 1.2 10u 1.0 50u 1.4)
vvg1 vg1 0 dc {vghi} ac 1
vvo1 vo1 0 {vo}
xc1 vin 0 vddl ibias1 vref1 fb1 pgt pgth ovt ovth dpt vo1 vg1 ben pen boff pgc1 dip1 nepra_core
cpgc1 pgc1 0 5f
* c2: boost curve, vout 1.8 -> 1.45 V in 2 us, then to 2.1 V in 4 us
vfb2 fb2 0 1.2
vvg2 vg2 0 {vgop}
vvo2 vo2 0 dc {vo} ac 1 pwl(0 {vo} 1u {vo} 3u {vo-0.35} 7u {vo+0.3})
xc2 vin 0 vddl ibias2 vref2 fb2 pgt pgth ovt ovth dpt vo2 vg2 ben pen bon pgc2 dip2 nepra_core
cpgc2 pgc2 0 5f
* pa, pb: the pass at 5 mA
vvga vga 0 dc {vghi} ac 1
vvpda vpda 0 {vo}
xpa vin 0 vga vpda pen nepra_pass
vvgb vgb 0 {vghi}
vvpdb vpdb 0 dc {vo} ac 1
xpb vin 0 vgb vpdb pen nepra_pass
* lo: the chip's load at 5 mA
vvol vol 0 dc {vo} ac 1
iirl 0 irl 500u
xlo vol vol irl 0 nepra_load
* fo: divider and Cout
vvof vof 0 dc {vo} ac 1
xfo vof fbf pgtf pgthf ovtf ovthf dptf 0 nepra_fb
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let fbratio = v(fbf) / v(vof)
let idiv = -i(vvof)
let ea0 = i(vvg1)
let boost0 = i(vvg2)
let gp0 = v(xc2.xboost_gp)
let gn0 = v(xc2.xboost_gn)
let cvo = v(vof)
wrdata blocks_op.dat cvo fbratio idiv ea0 boost0 gp0 gn0
ac dec 10 1e-4 1e9
let gp_re = real(v(xc2.xboost_gp))
let gp_im = imag(v(xc2.xboost_gp))
let yga_re = real(-i(vvga))
let yga_im = imag(-i(vvga))
let ygd_re = real(i(vvgb))
let ygd_im = imag(i(vvgb))
let ypd_re = real(-i(vvpdb))
let ypd_im = imag(-i(vvpdb))
let yc_re = real(-i(vvo2))
let yc_im = imag(-i(vvo2))
let yf_re = real(-i(vvof))
let yf_im = imag(-i(vvof))
let yv_re = real(-i(vvg1))
let yv_im = imag(-i(vvg1))
let yl_re = real(-i(vvol))
let yl_im = imag(-i(vvol))
wrdata blocks_ac.dat gp_re gp_im yga_re yga_im ygd_re ygd_im ypd_re ypd_im yc_re yc_im yf_re yf_im yv_re yv_im yl_re yl_im
* 40 ns steps: the fitted figures move under 0.1% against 10 ns, in 70% of the time
tran 2n 50u 0 40n
let gp = v(xc2.xboost_gp)
let gn = v(xc2.xboost_gn)
let vo = v(vo2)
let ib = i(vvg2)
let fb = v(fb1)
let iea = i(vvg1)
wrdata blocks_tran.dat vo gp gn ib fb iea
.endc
.end
