* hand-written: nepra_core flat, as an extraction writes it, beside another cell
.subckt other a b
X0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt nepra_core vin vss vddl dip
X0 dip n1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X1 vddl n3 dip
+ vddl sky130_fd_pr__pfet_01v8_lvt ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X2 vin n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 n2 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 n1 vss 1.5e-15
.ends
