nepra_seq gate netlist at transistor level, tt, 27 C, vddl 1.8 V
* Run from the repo root after `make`:  ngspice -b tests/seq_spice.spice
* Clock 1 MHz (rising edges at 0.5 us + k us, 5 ns edges, 50 ohm source).
* rst_n released at 0.3 us; en rises at 2.0 us; pgc rises at 12.2 us;
* a deep dip from 16.0 to 16.3 us; en falls at 20.2 us, then the block idles in OFF with
* the clock running.
* Expected edges: bias_en 3.5 us, pass_en 6.5 us, boost_en 14.5 us, pg 15.5 us; the dip
* clears both at once, then boost_en 18.5 us and pg 19.5 us again.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/seq/nepra_seq.spice
.temp 27

Vvddl vddl 0 1.8
Vvss  vss  0 0
Vclk  clk_s 0 PULSE(0 1.8 0.4975u 5n 5n 495n 1u)
Rclk  clk_s clk 50
Vrst  rst_n 0 PWL(0 0 0.3u 0 0.305u 1.8)
Ven   en    0 PWL(0 0 2.0u 0 2.005u 1.8 20.2u 1.8 20.205u 0)
Vpgc  pgc   0 PWL(0 0 12.2u 0 12.205u 1.8)
Vdip  dip   0 PWL(0 0 16.0u 0 16.005u 1.8 16.3u 1.8 16.305u 0)

Xseq clk rst_n en pgc dip bias_en pass_en boost_en pg vddl vss nepra_seq
* Level-shifter inputs and wiring on each output.
Cb bias_en  0 5f
Cp pass_en  0 5f
Cx boost_en 0 5f
Cg pg       0 5f

.control
set num_threads=1
* Gear, 0.5 ns max step: with trapezoidal and a 2 ns step the flops' floating
* internal nodes ring and a master latch flipped at a clock edge.
option method=gear trtol=1 chgtol=1e-16
tran 1n 31u 0 20n
meas tran t_bias_en  when v(bias_en)=0.9  rise=1
meas tran t_pass_en  when v(pass_en)=0.9  rise=1
meas tran t_boost_en when v(boost_en)=0.9 rise=1
meas tran t_pg       when v(pg)=0.9       rise=1
meas tran t_dip      when v(dip)=0.9      rise=1
meas tran t_dip_pg   when v(pg)=0.9       fall=1
meas tran t_dip_bst  when v(boost_en)=0.9 fall=1
meas tran t_boost_en2 when v(boost_en)=0.9 rise=2
meas tran t_pg2      when v(pg)=0.9       rise=2
* en fall to outputs low (asynchronous clear, no clock edge needed)
meas tran t_en_fall  when v(en)=0.9       fall=1
meas tran t_off_pg   when v(pg)=0.9       fall=2
meas tran t_off_bias when v(bias_en)=0.9  fall=1
* Charge the clock source puts into the clk pin on one rising edge in OFF
* (drawn from the chip clock tree, not from vddl).
meas tran q_clk      integ i(Vclk) from=25.45u to=25.60u
meas tran i_on       avg i(Vvddl) from=16.5u to=20.5u
meas tran i_off      avg i(Vvddl) from=21.5u to=30.5u
meas tran v_pg_off   avg v(pg)    from=21.5u to=30.5u
let bias_en_rise_us  = t_bias_en * 1e6
let pass_en_rise_us  = t_pass_en * 1e6
let boost_en_rise_us = t_boost_en * 1e6
let pg_rise_us       = t_pg * 1e6
let pg_fall_after_dip_ns = (t_dip_pg - t_dip) * 1e9
let boost_en_fall_after_dip_ns = (t_dip_bst - t_dip) * 1e9
let boost_en_rerise_us = t_boost_en2 * 1e6
let pg_rerise_us = t_pg2 * 1e6
let pg_fall_after_en_fall_ns = (t_off_pg - t_en_fall) * 1e9
let bias_en_fall_after_en_fall_ns = (t_off_bias - t_en_fall) * 1e9
let clk_pin_equiv_ua = -q_clk * 1e6 * 1e6
let i_vddl_on_ua  = -i_on * 1e6
let i_vddl_off_ua = -i_off * 1e6
echo "bias_en_rise_us = $&bias_en_rise_us"
echo "pass_en_rise_us = $&pass_en_rise_us"
echo "boost_en_rise_us = $&boost_en_rise_us"
echo "pg_rise_us = $&pg_rise_us"
echo "pg_fall_after_dip_ns = $&pg_fall_after_dip_ns"
echo "boost_en_fall_after_dip_ns = $&boost_en_fall_after_dip_ns"
echo "boost_en_rerise_us = $&boost_en_rerise_us"
echo "pg_rerise_us = $&pg_rerise_us"
echo "pg_fall_after_en_fall_ns = $&pg_fall_after_en_fall_ns"
echo "bias_en_fall_after_en_fall_ns = $&bias_en_fall_after_en_fall_ns"
echo "i_vddl_on_ua = $&i_vddl_on_ua"
echo "i_vddl_off_ua = $&i_vddl_off_ua"
echo "clk_pin_equiv_ua = $&clk_pin_equiv_ua"
echo "v_pg_off = $&v_pg_off"
* Verdict: edges within 50 ns of the expected clock edges, OFF current in budget.
let ok = abs(bias_en_rise_us - 3.5) lt 0.05 and abs(pass_en_rise_us - 6.5) lt 0.05
let ok = ok and abs(boost_en_rise_us - 14.5) lt 0.05 and abs(pg_rise_us - 15.5) lt 0.05
let ok = ok and pg_fall_after_en_fall_ns lt 20 and i_vddl_off_ua lt 0.3
let ok = ok and pg_fall_after_dip_ns lt 5 and boost_en_fall_after_dip_ns lt 5
let ok = ok and abs(boost_en_rerise_us - 18.5) lt 0.05 and abs(pg_rerise_us - 19.5) lt 0.05
if ok
  echo "seq_spice_check = PASS"
else
  echo "seq_spice_check = FAIL"
end
.endc
.end
