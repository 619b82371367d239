.subckt nepra_pass vin vss vg vpd pass_en_h
* pass units, 4 fingers of 10 um, drains inner
* 960 um: PSRR >= 25 dB at vsd 0.4 V, 125 C; wider pulls the Rz pole into the 5 mA crossover
xp1 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp2 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp3 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp4 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp5 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp6 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp7 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp8 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp9 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp10 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp11 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp12 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp13 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp14 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp15 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp16 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp17 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp18 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp19 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp20 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp21 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp22 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp23 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xp24 vpd vg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
* off pull-up, weak on purpose
xpu vg pass_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* rz ~2.9 kOhm at 27 C: undershoot against the 5 mA margin (its pole with the gate)
* p+ diffusion for its temperature coefficient (+25% from -40 to 125 C, poly +9%):
* lower where the loop is fastest (cold), higher where the pass is near triode (hot)
xrz vg nz vin sky130_fd_pr__res_generic_pd__hv w=1 l=15.5
* cz 40 pF, 22 MIM units, top plate on nz: zero under the 0.1 mA crossover; 20 units
* gave 249.8 mV at ss, 125 C, vin 2.2 V but 44.9 deg at ff, 125 C, 0.1 mA (extracted core)
xcz nz vin sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
* current limit: sense unit over 0.3 MOhm, clamp onto vg
* It trips at a pass vsg of about two PMOS thresholds, so the limit falls with
* temperature (ilim ~9 mA at ff 125 C, ~23 mA at tt 27 C); at ss -40 C, vin 2.2 V the
* pass's own dropout bounds a short (~46 mA).
* hazard: the sense drain goes to vss, not vpd: on vpd, in triode at vin 2.2 V and 125 C,
* it closed a positive loop through the clamp (loop read -180 deg at 10 Hz)
xms vss vg na na sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
xrc vin na vin sky130_fd_pr__res_high_po w=0.35 l=300
xmc vg na vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32 nrd=0.00725 nrs=0.00725
.ends nepra_pass
