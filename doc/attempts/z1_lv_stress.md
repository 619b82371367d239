# Thin-oxide stress through start-up at fast_hot (row z1_lv_stress)

Figure: system.lv_stress_v, the largest |vgs|, |vgd|, |vds| and |vgb| of every 1.8 V device
of the extracted core (cells.spice of the run), from the supplies' rise (0 s) to the end of
the system bench's run (40 us): the macro with its sequencer, supplies up in 1 us, reset
released at 1 us, en at 2 us, 5 mA (`signoff sim signoff/nepra.toml system --corner C
--at iload=5e-3`). Limit 1.95 V, the kit's rating for nfet_01v8 and pfet_01v8. The run
folder's lvstress.txt lists each device's four figures, worst first. Every figure below is
from the extracted core with the other cells from their netlists.

| attempt | change | tt | slow_cold | fast_hot | worst device at fast_hot |
|---|---|---|---|---|---|
| 0 | as found | 2.190 V | - | 2.416 V | dip inverter's gate (dpn) at boost_en_h's rise, 14.5 us |
| 1 | dpn and pgn each between vddl tracks and vddl columns (layout) | 1.910 V | 1.699 V | 2.068 V | pull-up inner node u1 at pgc's rise, 12.4 us |
| 2 | attempt 1 with both pull-ups of 5 V devices (five 0.42/15 for pgn, one for dpn) | 1.872 V | 1.652 V | 2.037 V | pgn at bias enable, 4.4 us, through the pull-up's node u4 (od beside it, 4.1 fF) |
| 3 | attempt 2 with u4 shielded as well | 1.810 V | 1.652 V | 1.962 V | pgn at 5.0 us |

After attempt 3 at fast_hot (lvstress.dat of that run): pgn 1.961 V at 5.0 us, pgc 1.955 V at
boost_en_h's rise and -4.7 mV at 12.4 us, dip -4.0 mV at en's rise, dpn 1.951 V. Only the
output inverters (xpi, xni, xpdi, xndi) and the boost's 1.8 V devices are left on thin
oxide; the boost's largest is 1.543 V. vddl is 1.95 V at fast_hot, so a node that sits at a
rail crosses the limit with any overshoot: the -4 to -5 mV on pgc and dip come as their
inverter's input falls (pgn at 12.4 us, dpn at 2.0 us) with no wire beside them that moves
then (pgc's largest couplings: ga 0.55 fF, dip 0.46 fF; the extraction of attempt 3), which
reads as the inverters' own gate-drain capacitance; this was read from the waveforms and not
run apart. Not yet tried: slower edges on pgn and dpn, or the inverters on 5 V devices.
