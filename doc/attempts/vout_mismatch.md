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

Cause as far as run: Newton fails on the boost's gigaohm gate nodes and its picoamp
bias chain at ss, -40 C, vin 2.2 V; ngspice's transient fallback stops before those
nodes settle (a sample's .op with a .nodeset on gn alone once gave 1.7705 V, a scratch
run). The spread itself is small (sigma 9-10 mV at the corners where every sample
converges). Not yet tried: the figure from a short enable transient, as the system
bench regulates at slow_cold.
