* hand-written: a netlist without nepra_core
.subckt other a b
X0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
