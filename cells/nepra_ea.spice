* nepra_ea: folded-cascode error amplifier, native NMOS pair
* 5 V diffusions 0.29 um per outer strip: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt nepra_ea vin vss ibias vref fb vg bias_en_h pass_en_h ib_boost ib_cmp
* enable inverters
xi1p bias_en_b bias_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1n bias_en_b bias_en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p pass_en_b pass_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2n pass_en_b pass_en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ibias diode, always on (the chip's current); nb gated by bias_en_h
* NMOS unit W 2 / L 4: 2 uA at Vgs ~0.9 V, long for matching
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nb switch W 16: at vin 2.2 V, -40 C it is in weak inversion (Vgs ~1.05 V); at
* minimum width its ~4 MOhm let the wiring couple vin's ripple onto nb
xmbs ibias bias_en_h nb vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmbo nb bias_en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PMOS mirror diode, unit W 4 / L 4 at 2 uA
xmn1 pb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo pb bias_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* cascode bias: L 8 diodes sit ~0.3 V past the cascodes' Vgs
xmn2 vcp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvcp vcp vcp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvcpo vcp bias_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp2 vcn pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvcn vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvcno vcn bias_en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tail 8 uA, 4 uA a side: gm for the boost's DC error (I/gm at fb)
xmt tl nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* native pair W 16 / L 2: gm ~100 uS at 4 uA, weak inversion; 32 um2 for offset
* halves a and b: drawn ABBA, common centroid
xm1a f1 fb s1 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2a f2 vref s2 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b f2 vref s2 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b f1 fb s1 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* soft start by min select: series natives, gate vin on the fb side and the ramp ss on
* the vref side; < 2 kOhm in triode once ss passes vref by 0.3 V (< 5 mV at fb)
xm1s s1 vin tl vss sky130_fd_pr__nfet_05v0_nvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2s s2 ss tl vss sky130_fd_pr__nfet_05v0_nvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* fold sources 8 uA each
xmf1 f1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmf2 f2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS cascodes, weak inversion
xmpc1 d1 vcp f1 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc2 vg vcp f2 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-voltage cascode mirror
xmnc1 d1 vcn e1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc2 vg vcn e2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmm1 e1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2 e2 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* d1 to vss while the bias is off (it would float)
xmm1o d1 bias_en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ramp: 0.5 uA into 2.4 pF (~0.3 V/us at vout), held at 0 while pass_en_h is low
xmss ss pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcss ss vss sky130_fd_pr__cap_mim_m3_1 w=20 l=30 m=2
xmssr ss pass_en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vg preset in the bias window: a 12 uA sink through a clamp whose gate comes from a
* 1/48 pass replica (20 of 960 um) at 2 uA, so vg stops near the pass threshold
xmrep r1 r1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcld vcl vcl r1 r1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 vcl nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcl kp vcl vg vg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpre1 kp pass_en_b kq vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpre2 kq nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* bias out: ib_boost 2 uA from its own W/L 4 branch, ib_cmp 1 uA
* ib_boost sits ~1.8 V up at ss 125 C: at W/L 1 its source kept 0.44 V against a
* 0.34 V saturation voltage at vin 2.2 V and followed vin's ripple
xmn4 ibd nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmibd ibd ibd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmibo ibd bias_en_h vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmib ib_boost ibd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ib_boost to vss, ~2.3 pF of gate: the node is ~0.4 MOhm, and without it vin's
* ripple through xmib's drain capacitance reached vx at 100 kHz (13%); it also holds
* vx in a burst. L 20: the kit has no 5 V NMOS bin at L 25.
xcib vss ib_boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmic ib_cmp pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nepra_ea
