# Thin-oxide stress through start-up at fast_hot (row z1_lv_stress)

Figure: system.lv_stress_v, the largest |vgs|, |vgd|, |vds| and |vgb| of every 1.8 V device
of the extracted core (cells.spice of the run), from the supplies' rise (0 s) to the end of
the system bench's run (40 us): the macro with its sequencer, supplies up in 1 us, reset
released at 1 us, en at 2 us, 5 mA (`signoff sim signoff/nepra.toml system --corner C
--at iload=5e-3`). Limit 1.95 V, the kit's rating for nfet_01v8 and pfet_01v8. The run
folder's lvstress.txt lists each device's four figures, worst first. Every figure below is
from the extracted core with the other cells from their netlists.

| attempt | change | tt | slow_cold | fast_hot | worst device at fast_hot | kept |
|---|---|---|---|---|---|---|
| 0 | as found | 2.190 V | not run | 2.416 V | dip inverter's gate (dpn) at boost_en_h's rise, 14.5 us | - |
| 1 | dpn and pgn each between vddl tracks, their spines between vddl columns (layout) | 1.910 V | 1.699 V | 2.068 V | pgn pull-up's inner node u1 at pgc's rise, 12.4 us | yes |
| 2 | attempt 1 with both pull-ups of 5 V devices (five pfet_g5v0d10v5 0.42/15 for pgn, one for dpn) | 1.872 V | 1.652 V | 2.037 V | pgn at bias enable, 4.4 us, through the pull-up's node u4 (od beside it, 4.1 fF) | no |
| 3 | attempt 2 with u4 shielded as well | 1.810 V | 1.652 V | 1.962 V | pgn at 5.0 us | no |

Attempts 2 and 3 took a row out of the core, and the router then moved the boost's
neighbours (gn beside o2 and o3 at 3.0 fF where it had 2.0 fF or less): in the model bench at
tt the p gate's rise peaked at +42 mV in place of +63 mV, under the +50 mV that the boost
fit needs, and model_agreement, model_op and model_undershoot lost their value at tt (the
CI run of d43d5b8, SIGNOFF OPEN; `signoff sim signoff/nepra.toml model --corner tt`). So
attempt 1 stands: model_agreement 3.30 % at tt and 1.36 % at slow_cold with it.

With attempt 1 at fast_hot (lvstress.dat of that run): u1 and u3, inner nodes of pgn's
thin-oxide pull-up held by ~80 nA, reach 2.068 and 2.066 V at pgc's rise (pgc beside them,
3.5-3.6 fF), du2 of dpn's pull-up 1.993 V at 4.3 us, dpn 1.964 V at boost_en_h's rise
(0.4 fF left), pgc 1.956 V and -6.8 mV, dip -3.7 mV. vddl is 1.95 V at fast_hot, so a node
at a rail crosses the limit with any overshoot; pgc's and dip's dips under vss come as their
inverter's input falls, read from the waveforms and not run apart. Next: a form for a
clamped gate in the boost fit (the same check has no value at fast_hot already), then the
5 V pull-ups of attempt 3.
