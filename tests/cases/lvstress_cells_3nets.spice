* hand-written: a 1.8 V device in nepra_core with its bulk missing
.subckt nepra_core vin vss vddl dip
X0 dip n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends
