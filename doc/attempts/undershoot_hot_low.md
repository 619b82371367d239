# Undershoot at 125 C, vin 2.2 V (row undershoot_hot_low)

Figure: loadstep.undershoot_mv, 0.5 to 5 mA in 200 ns, at {vdd = 2.2, temp = 125} on
slow_cold and fast_hot (`signoff sim signoff/nepra.toml loadstep --corner slow_cold,fast_hot
--at vdd=2.2 --at temp=125`). Limit 250 mV. The margin it trades against is the locked
phase_margin at 0.1 mA, ff, 125 C (the pass's Cz sets the zero under the light-load
crossover).

| attempt | change | ss, 125 C | ff, 125 C | netlist | cost |
|---|---|---|---|---|---|
| 0 | as found | 262.8 mV | 265.3 mV | extracted core | - |
| 1 | the EA's own ib_boost branch, W/L 4 (headroom at 125 C) | 270.6 mV | 269.8 mV | extracted core | - |
| 2 | Rz in p+ diffusion, l 15.5, and 2.3 pF on ib_boost | 269.9 mV | 267.0 mV | extracted core | - |
| 3 | gp's coupling doubled (boost, old pass) | 254.4 mV | 247.9 mV | schematic | - |
| 4 | a faster native mirror in the boost, W 16 / L 2 | 254.2 mV | 247.5 mV | schematic | no gain |
| 5 | the final boost (three gp units, gn 27 x 27, guard) with attempt 2's pass, Cz 22 | 258.7 mV | 245.1 mV | schematic | - |
| 6 | attempt 5 with Cz 21 units | 252.8 mV | - | schematic | 48.6 deg at ff, 125 C, 0.1 mA |
| 7 | attempt 5 with Cz 20 units | 246.5 mV | - | schematic | 47.4 deg there |
| 7a | attempt 7 on the redrawn core | 249.76 mV | 245.6 mV | extracted core | 44.90 deg at ff, 125 C, 0.1 mA: the locked phase_margin missed |
| 8 | attempt 5 on the redrawn core (the design) | 262.27 mV | 251.88 mV | extracted core (layout round, before the boost's final coupling) | - |

Runs 1-2 from the loop's work, 3-5 from the boost's, 6-8 from the whole design in this
round, each by the command above at the condition shown. Attempt 7a met the row by 0.24 mV
and missed a met, locked row by 0.1 deg, so the design keeps Cz at 22 units. Not yet tried:
a Cz that follows the load (switched by the pass current), and a pass at lower vsd margin
near triode at 2.2 V (a wider pass, against PSRR and the 5 mA margin).
