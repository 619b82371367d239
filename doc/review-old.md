# NEPRA review table

The project's own record of each finding of the design review of the plan (R1-R13)
and of the second review's cases (S1, S2, written up in doc/design_review.rst): what
shows it, and its status today. Status says what was run and where, all on the schematic; "at every corner" means the
whole `signoff run signoff/nepra.toml` (tt, slow_cold, fast_hot). Rows named r* and s* are the project's own in
signoff/nepra.toml. Runs are `signoff sim signoff/nepra.toml BENCH --corner tt` unless
said otherwise.

| id | finding | shown by | status today |
|---|---|---|---|
| R1 | enable must not overshoot toward vin | system: vout_peak_v at 0.1 and 5 mA (locked row startup_peak; own row r1_startup_peak_tt) | met at every corner in signoff run: at most 1.832 V (fast_hot, 0.1 mA); tt 1.804 / 1.793 V. Soft start by series min-select devices in the EA, vg preset in the bias window |
| R2 | vin up with vddl at 0 must leave vout at 0 | vinramp bench, row r2_vin_first (vout <= 0.1 V) | met at tt: 7.7 mV |
| R3 | an ideal load sink drives vout into breakdown before enable | every bench loads vout with benches/load.spice (5 V NMOS mirror, PWL reference, 20 pF); system and shdn use it | built: no bench has an ideal sink on vout |
| R4 | after an overload the boost bias stays displaced | overload bench: 20 mA for 20 us, then 0.5 mA; rows r4_pg_back (<= 25 us), r4_vout_back (within 3%), r4_peak (<= 1.9 V) | tt: pg back 0 us (the pass carries 20 mA at tt, so vout stays regulated and pg never drops), vout 1.805 V at the end; peak 2.26 V on the 19.5 mA release: unmet, in signoff/pending. The re-precharge on pg loss is in the sequencer (RTL test) but this run does not exercise it at tt |
| R5 | false power-good with vin absent | novin bench, row r5_no_vin (pg <= 0.2 V) | met at tt: pg 13 uV |
| R6 | loop stability with the boost active and held; no Miller capacitor | loop bench: pm_deg (locked row phase_margin), pm_held_deg (own row r6_pm_held) at 0.1 and 5 mA; psrr | tt: 52.0 / 51.5 deg active, 55.0 / 71.7 deg held (0.1 / 5 mA); fast_hot 41.3 deg active at 0.1 mA (unmet), slow_cold not measured (boost gate DC at -40 C): both in signoff/pending. Rz-Cz from vg to vin, no Miller capacitor |
| R7 | PSRR needs loop gain and vg tracking vin | psrr bench: psrr_100k_db (locked row), vg_track_db (own row r7_vg_track >= -3 dB) | tt 37.7 dB, vg tracks vin within +0.40 dB; fast_hot 37.8 dB; slow_cold not a valid figure (boost gate DC at -40 C), in signoff/pending |
| R8 | the boost gate is a second DC set-point | boost_bias: idc_vg_ua (own row r8_idc_vg <= 0.75 uA, at 27 and 125 C); dc over corners | met at every corner at 27 and 125 C: at most 0.47 uA (slow_cold, 125 C); tt 0.22 / 0.27 uA. First cut read 1.2-1.5 uA at 125 C; fixed (docs/design-notes.md) |
| R9 | ngspice's gmin fakes the leakage | boost_bias at 27 C, own row r9_bias_27c (<= 2 mV); gmin = 1e-15 in [spice] options | tt 1.2 mV, fast_hot 0.3 mV; slow_cold 4.8 mV (unmet, in signoff/pending) |
| R10 | the pseudo-resistor at 125 C | boost_bias at 125 C at every corner (locked row boost_bias_leakage) | met at every corner: at most 8.9 mV (slow_cold) against 50 mV; pseudo-resistor sized by its zero-bias current |
| R11 | the comparator's stack at 2.2 V, ss, -40 C | pgcmp at slow_cold | met at slow_cold: rise 1.710 V, hysteresis 16.3 mV; weak-inversion short-L PMOS loads leave the pair 0.23 V at ss, -40 C, 2.2 V (comparator scratch run) |
| R12 | pg four cycles after the trip | system: pg_edge = 4, boost_edge = 3 (own rows r12_pg_edge, r12_boost_edge); sequencer RTL test | met at tt (and read 4 / 3 at every corner): pg on edge 4, boost_en on edge 3; make test-rtl 15 passed, 0 failed |
| R13 | the light-load output pole | loop at 0.1 mA, fast_hot | 41.3 deg at fast_hot, 0.1 mA: unmet, in signoff/pending |
| S1 | a legal load step can drop pg and the boost | stepsys bench, rows s1_pg_holds and s1_boost_holds; sequencer drops after four cycles (N_DROP = 4) | met at tt: no drop of pg or boost_en over four step pairs at four clock phases |
| S2 | signed errors pass max-only rows | shift_mv and err_pct are magnitudes; tests with both signs (tests/meas.test.tcl) | fixed in the measurement code; the model bench is not built (signoff/pending) |
