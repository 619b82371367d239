NEPRA boost_dip: the boost's gates after an event that displaces them, boost_en held high
* event 0: vout shorted through 1 Ohm for 2 us (the gates' clamps conduct), 4-6 us;
* event 1: vin sags to 1.9 V for 100 us (the gates relax while vout is low), 6-106 us
* prints, at 200 us, the larger gate displacement from its replica, vout, and the guard's
* reset line over vin (the gates must be free again)
.include $ROOT/benches/ana_sch.spice
.include $ROOT/benches/load.spice
.param iload=5e-3
.param event=0
vvin vin 0 pwl(0 {vdd} 1u {vdd} 6u {vdd-event*(vdd-1.9)} 106u {vdd-event*(vdd-1.9)} 111u {vdd})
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
* short: 5 V NMOS W 2000 / L 0.5 (~0.5 Ohm on) and 1 Ohm, 5 ns gate edges
vsw sw 0 pwl(0 0 4u 0 4.005u {vdd*(1-event)} 6u {vdd*(1-event)} 6.005u 0)
rshort vout vs2 1
xshort vs2 sw 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=40 ad=580 as=580 pd=23.2 ps=123.2
.control
set num_threads=1
op
let x1_dip_start = v(vout)
echo "x1_dip_start = $&x1_dip_start"
tran 1n 200u 0 5n
let dn = abs(v(xdut.xboost.gn) - v(xdut.xboost.rn))
let dp = abs(v(xdut.xboost.gp) - v(xdut.xboost.rp))
meas tran dn_end find dn at=200u
meas tran dp_end find dp at=200u
meas tran vout_end find v(vout) at=200u
if dn_end > dp_end
  let x1_dip_disp = 1000*dn_end
else
  let x1_dip_disp = 1000*dp_end
end
echo "x1_dip_disp = $&x1_dip_disp"
echo "x1_dip_op = $&vout_end"
meas tran rst_end find v(xdut.xboost.rst) at=200u
meas tran vin_end find v(vin) at=200u
let x1_dip_free = rst_end / vin_end
echo "x1_dip_free = $&x1_dip_free"
.endc
.end
