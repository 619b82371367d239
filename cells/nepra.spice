* nepra: the macro, nepra_ana with vpd tied to vout, and the sequencer (built by make
* from rtl/nepra_seq.sv into build/seq/nepra_seq.spice, kit cells at transistor level)
.include cells/nepra_ana.spice
.subckt nepra vin vss vout vddl vref ibias clk rst_n en pg
xana vin vss vout vout vddl vref ibias bias_en pass_en boost_en pgc dip nepra_ana
* clock receiver: the pin's 5 ns edges exceed the flops' 1.5 ns max transition
xckb clk vss vss vddl vddl clki sky130_fd_sc_hd__clkbuf_2
xseq clki rst_n en pgc dip bias_en pass_en boost_en pg vddl vss nepra_seq
* sequencer outputs to the shifters and pg to its pin, ~200 um each
cw_be bias_en vss 20f
cw_pe pass_en vss 20f
cw_bo boost_en vss 20f
cw_pgc pgc vss 20f
cw_dip dip vss 20f
.ends nepra
