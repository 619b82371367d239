# PSRR at 100 kHz, 5 mA (rows psrr_100k and v3_psrr_hot_low)

Best figures (attempt 4, `signoff sim signoff/nepra.toml psrr --corner tt,slow_cold,fast_hot`,
extracted core, the rest schematic): tt 33.35 dB, fast_hot 32.89 dB, slow_cold 26.08 dB;
at vin 2.2 V and 125 C ss 24.35 dB (unmet), tt 26.64 dB, ff 27.85 dB. Limit 25 dB.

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
| 4 | nb switch xmbs W 0.42 -> 16 (this commit) | 26.08 dB | 24.35 dB | `signoff sim signoff/nepra.toml psrr --corner slow_cold`, extracted core |
| 4a | the same with xmbs W 8 | 25.01 dB | 24.45 dB | the same command |
| 5 | W 8 switch, and xmib as two W 9.4 / L 4 units in series (2 uA, twice the output resistance) | 26.50 dB | 25.60 dB | the same command; but `signoff sim signoff/nepra.toml loadstep --corner fast_hot` gave 250.96 mV undershoot (244.58 without it), so not kept |
| 5a | attempt 5 with the series units W 9.8 (undershoot back to ~232 mV on the core's schematic) | 24.43 dB | 24.48 dB | scratch copy of attempt 5's run folder |
| 6 | attempt 5 with 2 pF MOS decoupling on nb (to vss) and pb (to vin), W 40 / L 20 each | 25.85 dB | 25.22 dB | `signoff sim ... psrr --corner slow_cold`; core 50,215 um2, over the 0.05 mm2 budget; W 20 / L 20: 25.16 and 25.21 dB, 49,324 um2; not kept |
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

Cause, found by probing the extracted run folders (|v(node)/v(vin)| from an ac run, and the
devices' .op): at vin 2.2 V, -40 C the nb switch xmbs (gate at vin, source at ~1.15 V) is
in weak inversion, about 4 MOhm at W 0.42, so the ~30 fF of wiring and gate-drain coupling
from nodes that follow vin (vcp, pb, r1) put 5% of vin's ripple on nb at 100 kHz; pb and
the fold sources follow it. The capacitance to the substrate on pb is not the cause (pb
sits at 1/gm, ~80 kOhm; a decoupling capacitor there would have to be tens of pF).
At ss 125 C, 2.2 V the loss is already there at 1 kHz (26.7 dB extracted, 30.0 dB on the
schematic): ib_boost sits ~1.76 V up in the extracted core (1.69 V on the schematic, the
extracted bias resistor reads higher), leaving xmib ~0.44 V against a 0.34 V Vdsat, so
the boost's bias current follows vin. A source with more output resistance (attempt 5)
meets the row but gives less current at vin 3.6 V than the single device, whose channel
length modulation the fast_hot undershoot depends on; more current closes the headroom
again (5a). Not yet tried: a lower ib_boost node (the boost's bias stack), which gives
the EA's source its headroom; attempt 5 then applies.
Attempt 4 also costs the 1 MHz stretch figure: slow_cold 15.4 -> 13.2 dB, tt 17.8 -> 16.6 dB.

Later attempts at ss, 125 C, vin 2.2 V (`signoff sim signoff/nepra.toml psrr --corner
slow_cold --at vdd=2.2 --at temp=125`, extracted core):

| attempt | change | ss 125 C, 2.2 V | ff 125 C, 2.2 V |
|---|---|---|---|
| 7 | ib_boost from its own branch: nb into a W 16 / L 4 PMOS diode, W 16 / L 4 output (W/L 4, ~0.1 V of saturation voltage at 2 uA) | 26.31 dB | - |
| 8 | ib_boost from a near-PTAT constant-gm cell, ~2.3 uA at 125 C | 20.82 dB (ib_boost ~1.95 V up) | - |
| 9 | as 8 at ~1.85 uA | 25.17 dB | - |
| 10 | as 9 with 3 pF (ideal) from ib_boost to vss, then 2.3 pF of 5 V NMOS gate (W 40 / L 20) | 28.41 / 27.36 dB | 28.44 dB |
| 11 | attempt 7 with the 2.3 pF of attempt 10 (this design) | 28.68 dB | 29.61 dB |

Cause of the rest, from AC probes of the extracted run: ib_boost is a ~0.4 MOhm node (the
boost's bias resistor over its diode) and the output device's drain capacitance couples
the ripple of its gate (which follows vin) into it; vx follows ib_boost through the native
followers, 13% of vin at 100 kHz against 7% at 1 kHz. The capacitor to vss holds it, and
also holds vx during a burst (about 7 mV less undershoot at 125 C, vin 2.2 V). A W 40 /
L 25 gate failed in ngspice: the kit's 5 V NMOS has no model bin at L 25.
