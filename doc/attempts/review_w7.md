# Pseudo-resistor bias after the release (design review W7)

Figure: dc.bias_block_mv, the largest distance by which a replica gate (bnn, bnp, bpn,
bpp) sits on its blocking side of its value at 5 ms, 20 us after the boost's release at
60 us (benches/dc.spice, extracted core). Limit tried: 10 mV. The nodes carry a few pA
into 20-60 fF (extracted wiring included), so their own time constant near the set point
is 0.1-0.6 ms at 27 C: no preset settles them within tens of us; a preset can only leave
them on the conducting side, where they relax fast and the resistance is below, never
above, its design value.

| attempt | change | figure | run |
|---|---|---|---|
| 0 | as found | kq 0.2 V on the slow side at the release, bnn 1.0 V below its settled value (schematic, tt, 27 C, 60 us); settled only after ~3 ms | scratch enable transient of nepra_ana, schematic |
| 1 | kick: 0.1 uA sink from kq while boost_en_h is low | gates on the fast side, but the kick drew through rn and rp: 0.7 mV stored on gn at the release | same scratch transient |
| 2 | preset: pfet xkp ties kq to kp while boost_en_h is low (~1 nA, 200x iset at 27 C, about equal at 125 C) | schematic: bnn +0.18 V (conducting side) at the release, +91 mV at +40 us, +7 mV at +1 ms; extracted: ben_b coupled 21 fF into bnp, blocked 444 mV | scratch transient; `signoff sim signoff/nepra.toml dc --corner tt --samples 0 --at vdd=3.6 --at iload=5e-3` |
| 2a | as 2, bnn, bnp, bpn, bpp and ben_b added to the layout's quiet nets | 0 mV at tt and slow_cold (all four vdd/iload points); 119-160 mV at fast_hot (bnp below its 5 ms value) | `signoff sim signoff/nepra.toml dc --corner tt,slow_cold,fast_hot --samples 0 -j 1` |

Not in the product: attempt 2a grew the core to 52,180 um2, over its 0.05 mm2 budget, for
the quiet nets, and still left bnp open at fast_hot, so neither xkp nor the layout change was
merged; the product is as at attempt 0, and the figures dc.bias_block_mv and
dc.release_step_mv came from the attempt's copy of the dc bench. Open: bnp at fast_hot.
At 125 C the preset current is about iset itself, so bnp is not held on its fast side, and the release edge (ben_b, about 4 fF to
bnp in the extracted core) pushes it below. Not yet tried: a preset that grows with
temperature (from the leakage replica), or bnp moved away from ben_b in the layout.
The dc transient stays at 5 ms: the gates do not settle within tens of us.
