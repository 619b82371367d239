* hand-written: nepra_core as a schematic writes it, one level down
.subckt inner vss dip n1
X0 dip n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends
.subckt nepra_core vin vss vddl dip
xpg vss dip n1 inner
X1 vddl n3 dip vddl sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
.ends
