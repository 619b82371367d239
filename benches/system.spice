NEPRA system: the macro with its sequencer, enabled from reset, at {iload}
* Hazard: the kit's cell netlists have no junction areas, so a flip-flop's inner nodes
* hold charges under ngspice's default chgtol (1e-14 C); step control then ignores them
* and the flops race through on coarse steps. chgtol 1e-16 and trtol 1 keep them resolved.
.include cells/nepra.spice
.include $ROOT/build/seq/nepra_seq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param iload=5e-3
.option method=gear trtol=1 chgtol=1e-16 klu
* from no supply (uic): supplies and reference up in 1 us, reset released at 1 us; the
* figures are read from 1.5 us, with the supplies steady, the thin-oxide record from 0
vvin vin_s 0 pwl(0 0 1u {vdd})
* pin currents
vmvin vin_s vin 0
vvddl vddl_s 0 pwl(0 0 1u {vddl})
vmvddl vddl_s vddl 0
vrefs vref_s 0 pwl(0 0 1u 1.2)
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* real edges and source impedances
vclk clk_s 0 pulse(0 {vddl} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 200
vrst rst_s 0 pwl(0 0 1u 0 1.005u {vddl})
rrst rst_s rst_n 1k
ven en_s 0 pwl(0 0 2u 0 2.005u {vddl})
ren en_s en 1k
xdut vin 0 vout vddl vref ibias clk rst_n en pg nepra
cpg pg 0 50f
vsense vout isink 0
xload vout isink iref 0 nepra_load
iref 0 iref {iload/10}
.include $ROOT/benches/load.spice
.control
set num_threads=1
tran 2n 40u 0 20n uic
let vout = v(vout)
let en = v(en)
let pg = v(pg)
let pgc = v(xdut.pgc)
let boost_en = v(xdut.boost_en)
let clk = v(clk)
let ivin = i(vmvin)
let ivddl = i(vmvddl)
let iload = i(vsense)
let vddl = v(vddl)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata system.dat vout en pg pgc boost_en clk ivin ivddl iload vddl
* every net of the core's 1.8 V devices, named as in its extraction
set lvnets = ( xpg_dpn xpg_du1 xpg_du2 xpg_pgn xpg_u1 xpg_u2 xpg_u3 xpg_u4 xpg_u5 xpg_u6
+ xpg_u7 xpg_u8 xpg_u9 xpg_u10 xpg_u11 xpg_u12 xboost_vx xboost_din xboost_gp xboost_gn
+ xboost_rp xboost_rn xboost_mp xboost_mn xboost_bnp xboost_bpp xboost_bnn xboost_bpn )
foreach n $lvnets
  let $n = v(xdut.xana.xcore.$n)
end
let vss = 0 * vout
let dip = v(xdut.dip)
wrdata lvstress.dat vddl vss pgc dip $lvnets
.endc
.end
