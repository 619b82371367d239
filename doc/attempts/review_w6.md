# Precharge switches' charge at the release (design review W6)

Figure: dc.release_step_mv, the larger of |gn - rn| and |gp - rp| 5 us after the release
(benches/dc.spice, extracted core). The review's hand estimate was ~1 fC, ~0.3 uA into vg.

| attempt | change | figure | run |
|---|---|---|---|
| 0 | as found | 0.50 mV at vin 3.6 V, 0.06 mV at 2.2 V (tt, 5 mA; ~40 nA into vg on the schematic, not 0.3 uA) | `signoff sim signoff/nepra.toml dc --corner tt --samples 0 --at vdd=3.6,2.2 --at iload=5e-3` (before any change) |
| 1 | release edge of ben_b starved to ~25 nA (0.3 us) | schematic, vin 3.6 V: gn 0.34 -> 0.29 mV; what is left is overlap after cut-off | scratch enable transient |
| 2 | pfet halves gn-rn (W 1) and gp-rp (W 0.42) on a delayed edge (ben_d) | schematic: gn 0.01 mV, gp 0.11 mV, 12 nA into vg; extracted: 1.2-3.6 mV, ben_d's wiring couples 2-3 fF into gn and gp | `signoff sim signoff/nepra.toml dc --corner tt --samples 0 --at vdd=3.6 --at iload=5e-3` |
| 2a | as 2, ben_d added to the quiet nets | 1.9 mV at 3.6 V, 1.2 mV at 2.2 V | same |
| 3 | W7's preset alone (attempt 2a of W7, not merged) | 0.42 / 0.21 mV at tt, 0.33 / 0.18 mV at slow_cold, 0.58 / 0.30 mV at fast_hot (vin 3.6 / 2.2 V) | `signoff sim signoff/nepra.toml dc --corner tt,slow_cold,fast_hot --samples 0 -j 1` |

Open; the product is as at attempt 0. On the extracted core the step is set by wiring coupling into gn and gp (the
switching precharge lines, and the bias nets as they relax after the release), not by
the switch devices. With attempt 3, vout at the end of the dc run reads 0.6 mV above the
bare .op at tt, vin 2.2 V, 5 mA (1.7950 against 1.79441 V).
