NEPRA dip: the deep-dip comparator's trips and its delay on a short's edge
.include cells/nepra_ana.spice
vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vrefs vref_s 0 1.2
rref vref_s vref 10k
iib 0 ib_s 2u
rib ib_s ibias 10k
* bias on, pass off; vout through 100 Ohm
* 40 mV/us through the trips, then a 10 ns fall to 0 as a short
vramp vr 0 pwl(0 1.8 5u 1.8 25u 1.0 30u 1.0 40u 1.8 45u 1.8 45.01u 0 48u 0)
rr vr vout 100
xdut vin 0 vout vout vddl vref ibias vddl 0 0 pgc dip nepra_ana
* sequencer flip-flop inputs
cpgc pgc 0 5f
cdip dip 0 5f
* logic threshold, half vddl
ehalf half 0 vddl 0 0.5
.control
set num_threads=1
save v(vout) v(dip) v(half) v(vddl)
tran 10n 48u 0 50n
meas tran vl avg v(vddl) from=0 to=48u
meas tran dip_idle_v max v(dip) from=2u to=5u
meas tran dip_on_v min v(dip) from=27u to=30u
meas tran dip_off_v max v(dip) from=43u to=45u
meas tran t_dfall when v(dip)=v(half) rise=1
meas tran dip_fall_trip_v find v(vout) when v(dip)=v(half) rise=1
meas tran dip_rise_trip_v find v(vout) when v(dip)=v(half) fall=1
meas tran t_short when v(vout)=1.0 fall=2
meas tran t_dshort when v(dip)=v(half) rise=2
meas tran dip_short_v min v(dip) from=47u to=48u
let dip_short_delay_ns = (t_dshort - t_short) * 1e9
let dip_idle_frac = dip_idle_v / vl
let dip_on_frac = dip_on_v / vl
let dip_off_frac = dip_off_v / vl
let dip_short_frac = dip_short_v / vl
echo "dip_fall_trip_v = $&dip_fall_trip_v"
echo "dip_rise_trip_v = $&dip_rise_trip_v"
echo "dip_short_delay_ns = $&dip_short_delay_ns"
echo "dip_idle_frac = $&dip_idle_frac"
echo "dip_on_frac = $&dip_on_frac"
echo "dip_off_frac = $&dip_off_frac"
echo "dip_short_frac = $&dip_short_frac"
.endc
.end
