# Phase margin at 5 mA, ss, -40 C, vin 3.6 V (row phase_margin_cold_high)

Figure: loop.pm_deg at 5 mA with the boost active (`signoff sim signoff/nepra.toml loop
--corner slow_cold --at vdd=3.6`), extracted core, the rest schematic. Limit 45 deg. The
load step at 125 C, vin 2.2 V (undershoot_hot_low, ss and ff) is the figure it trades
against, and the PSRR at the same hot low-supply point (psrr_100k_hot_low) the one that
limits the boost's bias current there.

Cause. With the boost active its path sets the crossover (25.7 MHz here, 21 MHz at vin
2.2 V): the class-AB stage's gm (I / n UT at a fixed 2 uA) and the pass's gm are both
highest at -40 C, and at vin 3.6 V the pass is saturated, so the loop gain is highest
exactly there. Above the Rz-Cz zero the gain is gm_boost Rz gm_p / (2 pi C_out), and the
phase at the crossover is set by the pole of Rz with the pass gate (with its Miller part),
the boost's two mirror poles (about 10 deg together at 25 MHz, scratch probes of dn, din,
dp) and the divider's pole at fb (about 3.5 MHz, so the error amplifier's share lags).
The load step at 125 C, vin 2.2 V needs the same gm_boost Rz at the opposite corner, with
the pass near triode. Rz trades one for the other at about 3 deg per 11 mV.

| attempt | change | cold_high PM | undershoot hot-low ss / ff | other | run |
|---|---|---|---|---|---|
| 0 | as found (fixed 2 uA ib_boost, Rz res_high_po l 9, Cz 22 units) | 38.44 deg, fc 25.7 MHz | 262.8 / 265.4 mV | PSRR hot-low 24.35 dB | signoff sim on the starting commit |
| 1 | ib_boost from its own W/L 4 branch (PSRR headroom) | 38.78 deg | 270.6 / 269.8 mV | PSRR hot-low 26.31 dB | signoff sim |
| 2 | feed-forward capacitor vout to fb, 0.5-4 pF (a zero in the divider) | 37.3 to 31.7 deg (schematic core, 43.3 without) | - | crossover up to 32-34 MHz | scratch copies of the loop run |
| 3 | capacitor fb to vss, 0.5-5 pF (the amplifier's share filtered) | 44.8 to 45.5 deg (schematic core, 43.3 without) | - | - | scratch copies |
| 4 | Rz-Cz split into two branches (19+3, 16+6, 18+4 units): a lag network that lowers Rz above ~10 MHz | 51.8 to 61.8 deg (schematic core) | 341 to 385 mV (ff) | the boost acts through Rz at the same frequencies | scratch copies |
| 5 | boost mirrors smaller (natives W 8 / L 1, cascodes W 4 / L 1, PMOS mirror W 4 / L 0.5) | 47.9 deg (schematic core, 43.3 without) | - | low-frequency loop gain 83 -> 72 dB (the pull-up mirror's DC error) | scratch copies; in the boost cell, not merged |
| 6 | ib_boost from a constant-gm cell (n UT ln 8 / R, near PTAT), 2.4 uA at ss 125 C | 41.84 deg | - / 213.2 mV | PSRR hot-low 20.8 dB: ib_boost ~1.95 V up leaves xmib no headroom at vin 2.2 V | signoff sim |
| 7 | as 6 with a larger resistor: 1.31 uA cold_high, 1.85 uA at ss 125 C | 44.40 deg | 281.8 / 248.2 mV | PSRR hot-low 25.17 dB | signoff sim |
| 8 | three times the cell less 1.5 uA from nb (more than PTAT) | 47.96 deg | 272.1 mV / - | vout at the loop's .op 1.761 V: at ~1 uA the boost's bias stack sags | signoff sim, not kept |
| 9 | attempt 7, Rz in p+ diffusion (res_generic_pd__hv, +25% from -40 to 125 C against +9% for res_high_po) and 2.3 pF of gate on ib_boost | 47.29 deg | 263.0 / 227.1 mV | PSRR hot-low 27.36 / 28.44 dB; but r8_idc_vg 2.65 uA and 34.8 mV at ss -40 C (boost_bias): the boost's gates leave their replicas below ~1.5 uA | signoff sim, not kept |
| 10 | constant-gm branch plus 0.5 uA from nb into its diode (1.65 uA at ss -40 C, 2.0 uA at ss 125 C), Rz p+ diffusion l 17.4 | 43.94 deg | 249.0 / 212.5 mV | PSRR hot-low 27.57 / 28.50 dB; r8 0.63 uA at ss -40 C | signoff sim |
| 11 | as 10 with Rz l 16 | 46.96 deg, fc 20.7 MHz | 259.8 / 224.5 mV | PSRR hot-low 27.59 / 28.52 dB; but vout_mismatch at fast_hot, 0.1 mA, vin 3.6 V 1.8583 V (3 sigma of 30, limit 1.854, 1.8539 before): ib_boost 2.63 uA there (ff, low-resistance poly, vin 3.6 V) against 2.09 uA from a fixed branch, and the boost's DC current into vg grows with it (vout 1.8171 / 1.8190 / 1.8210 V at 2.1 / 2.37 / 2.63 uA, scratch dc runs) | signoff sim, not kept |
| 12 | fixed 2 uA W/L 4 branch, 2.3 pF on ib_boost, Rz p+ diffusion l 16 | 44.77 deg | 265.9 / 261.3 mV | - | signoff sim |
| 13 | as 12 with Rz l 15.5 (this design) | 45.96 deg, fc 23.1 MHz (0.1 mA 56.9; tt 52.1 / 50.1 at 3.6 V, fast_hot 53.9 / 46.6 at 0.1 mA, slow_cold 57.4) | 269.9 / 267.0 mV | PSRR hot-low 28.68 / 29.61 dB; vout_mismatch 1.85394 V at fast_hot, 0.1 mA, vin 3.6 V (as before); loadstep at fast_hot 246.5 mV | `signoff sim signoff/nepra.toml loop --corner tt,slow_cold,fast_hot -j 1` |

Scratch figures marked "schematic core" ran the core's schematic; the extracted core reads
4-5 deg lower at this point. The boost's DC bias stack (xrb over the rn diode) takes its
voltages from the same current as its gm, so ib_boost is bounded below (~1.6 uA at ss
-40 C, vin 2.2 V: attempt 9); at 125 C it is bounded above by xmib's headroom at vin
2.2 V (attempt 6) and by the boost's DC error at ff, vin 3.6 V (attempt 11), and below by
the load step at ss, vin 2.2 V. A current set by a resistor (attempts 6-11) spreads with
the poly sheet between the ss and ff corners by ~30%, which the hot window does not
allow; a temperature slope alone, within it, was worth ~2-3 deg. Kept: the p+ diffusion
Rz (about 2.4 deg and 9-19 mV of undershoot at 125 C against res_high_po at the same
value at 27 C) and the gate capacitance on ib_boost (PSRR, and ~7 mV of undershoot).
Cz trades the undershoot at 125 C against the light-load margin at fast_hot (attempt 13, scratch copies): 20 / 21 / 22 units give 257.1 / 263.8 / 269.9 mV at ss 125 C, vin 2.2 V and 44.4 / 45.5 / 46.6 deg at 0.1 mA, fast_hot, with the margin at cold_high within 0.2 deg.
Not yet tried: a boost bias stack whose voltages do not follow ib_boost, a smaller DC
error of the boost at 125 C (which would open the hot window), and the faster boost
mirrors of attempt 5 with their DC error mended.
