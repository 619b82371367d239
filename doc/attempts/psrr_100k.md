# PSRR at 100 kHz, 5 mA (rows psrr_100k and v3_psrr_hot_low)

Best figures (whole `signoff run signoff/nepra.toml`, extracted core, the rest
schematic): tt 34.3 dB, fast_hot 34.0 dB, slow_cold 19.3 dB; at vin 2.2 V and 125 C
ss 24.4 dB, ff 28.2 dB. Limit 25 dB.

| attempt | change | slow_cold | ss 125 C, 2.2 V | run |
|---|---|---|---|---|
| 0 | first landing, 16 pass units | no valid .op | 18.0 dB | review of the first landing |
| 1 | 30 pass units, Rz 4.3 kOhm, Cz 34 pF | 25.5 dB (gates tied) | 25.5 dB | `signoff sim signoff/nepra.toml psrr --corner slow_cold --at vdd=2.2 --at temp=125` (pass worktree) |
| 2 | 24 units, Rz ~3.6 kOhm, Cz 40 pF, 8 uA boost (schematic core) | 26.1 dB | 26.7 dB | `signoff sim signoff/nepra.toml psrr --corner tt,slow_cold,fast_hot` |
| 3 | EA pair W 16 with an 8 uA tail (matching), extracted core, Rz ~3.3 kOhm | 19.3 dB | 24.4 dB | whole signoff run (CI rehearsal) |
| 3a | the same with the core's schematic | 26.6 dB | 27.4 dB | `signoff sim ... psrr --corner slow_cold --schematic` (scratch copy) |
| 3c | this commit's layout, extracted core again | 19.27 dB | - | `signoff sim signoff/nepra.toml psrr --corner slow_cold` |
| 3d | the same with the core's schematic | 26.56 dB | 27.42 dB | `signoff sim signoff/nepra.toml psrr --corner slow_cold --schematic` |
| 3e | extracted devices, every wiring capacitor of the core removed | 24.74 dB | - | scratch copy of 3c's run folder |
| 3f | capacitors removed on nets named below only | vin 19.67; vx, ib_boost, rn, rp 19.28; all boost nets 19.32; all EA nets 24.62; EA fold f1 f2 d1 e1 e2 19.28; EA tl s1 s2 pb vcp vcn nb 24.61 dB | - | scratch copies of 3c's run folder |
| 3b | the same with a 6 uA tail, extracted core | 34.0 dB | 24.0 dB | scratch copy; undershoot at fast_hot 251.9 mV and the slow_cold dc .op failing at 5 mA |

Split of the 7.3 dB (3c-3f): about 1.8 dB from the extracted devices themselves (junction
areas and dummies, 3e) and 5.3 dB from the wiring capacitance of the EA's bias and tail
nets (tl, s1, s2, pb, vcp, vcn, nb); the capacitance to vin (0.4 dB), on the fold nodes and
on the boost costs nothing. Not yet split further net by net, and no layout change tried.

Cause as far as run: at vin 2.2 V and -40 C the 8 uA tail leaves the EA's input stage
short of headroom, and the extracted core's capacitance on the EA's inner nodes lowers
its rejection further (7 dB between 3 and 3a). Not yet tried: an EA whose tail keeps
its headroom at 2.2 V (a shorter stack or a cascoded tail), and shielding the EA's fold
nodes in the layout.
