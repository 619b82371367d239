* the chip's load: mirror sink and 20 pF
.subckt nepra_load vout isink iref vss
* 1:10, ~0.3 V of compliance at 5 mA
xmd iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo isink iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10
cl vout vss 20p
.ends nepra_load
