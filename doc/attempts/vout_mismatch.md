# Output over 3-sigma mismatch at slow_cold (row vout_mismatch)

Best figures (whole `signoff run signoff/nepra.toml`): tt 1.760-1.832 V, fast_hot
1.759-1.852 V, slow_cold with vin 3.6 V 1.761-1.827 V. At slow_cold with vin 2.2 V
some samples have no converged operating point.

| attempt | change | slow_cold, vin 2.2 V | run |
|---|---|---|---|
| 1 | first landing (boost held in the dc bench) | 2 of 30 samples at 1.03-1.07 V | whole signoff run, first landing |
| 2 | pseudo-resistors set by a replica current, dc with the boost active | 1 sample without an .op (sample 9 or 16) | boost and matching worktrees |
| 3 | the boost's replicas 1:1, larger mirrors, EA pair W 16 at 8 uA (sigma 9-10 mV) | 3-sigma ends 0.95 / 2.47 V (convergence) | whole signoff run (CI rehearsal) |
| 3a | .nodeset on gn, gp and the pA bias node | unchanged, 4 of 8 ends outside | `signoff sim signoff/nepra.toml dc --corner slow_cold` (scratch copy) |
| 4 | .nodeset on vout, vg, fb (and the EA's fold nodes or ss); .option itl1 2000, gminsteps/srcsteps 50; KLU; gminsteps 0 | samples 11 and 22 converge only with some nodeset sets (by luck); options alone do not | scratch copies of samples 11, 22 |
| 5 | dc sweep of vin from 3.6 V down to 2.2 V (continuation) | 11 and 22 right (1.79349, 1.80925 V), but every point falls back to gmin stepping: 120-170 s a run | scratch copies |
| 6 | figure at the end of an enable from shutdown: bias 0.5 us, pass 2 us, boost released at 25 us, read at 35 us | fast_hot 5.3-5.5 mV under the .op (gates not yet relaxed at 125 C); sample 12 3.8 mV low (released before vout settled) | `signoff sim signoff/nepra.toml dc --corner tt,slow_cold,fast_hot --samples 0` |
| 7 | as 6, boost released at 60 us, read at 5 ms (benches/dc.spice, committed) | every sample converges; 3-sigma 1.768-1.823 V | `signoff sim signoff/nepra.toml dc --corner slow_cold --at vdd=2.2 --at iload=5e-3 -j 2` |

Attempt 7 against a 2 s transient from enable (enables at 3.5, 6.5 and 40 us, gear, KLU,
extracted core; scratch copies of the signoff run folders), slow_cold, vin 2.2 V, 5 mA:

| sample | bare .op | 2 s transient end | attempt 7 | difference |
|---|---|---|---|---|
| 1 | 1.791162 | 1.791162 | 1.791126 | -0.04 mV |
| 10 | 1.803886 | 1.803886 | 1.803949 | +0.06 mV |
| 11 | 0.967 (no .op) | 1.793495 | 1.793487 | -0.01 mV |
| 12 | 1.782239 | 1.782240 | 1.782349 | +0.11 mV |
| 15 | 1.796532 | 1.796532 | 1.796598 | +0.07 mV |
| 22 | 0.979 (no .op) | 1.809249 | 1.809316 | +0.07 mV |

Against the bare .op in the 28 samples that converge, attempt 7 reads -0.16 to +0.16 mV
off; the twelve nominal points at the three corners agree within 0.5 mV. A run takes
7-14 s (43 min for the 372 runs with -j 1).
All three corners with samples, attempt 7 (`signoff sim signoff/nepra.toml dc --corner
tt,slow_cold,fast_hot -j 1`, extracted core): vout_mismatch met, 24 ends 1.7634-1.8539 V,
worst 1.85387 V at fast_hot, 0.1 mA, vin 3.6 V (0.13 mV inside the limit); vout_line_load
1.7929-1.8166 V.

Cause as far as run: Newton fails on the boost's gigaohm gate nodes and its picoamp
bias chain at ss, -40 C, vin 2.2 V; ngspice's transient fallback stops before those
nodes settle (a sample's .op with a .nodeset on gn alone once gave 1.7705 V, a scratch
run). The spread itself is small (sigma 9-10 mV at the corners where every sample
converges). Not yet tried: the figure from a short enable transient, as the system
bench regulates at slow_cold.
