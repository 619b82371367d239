# Start-up at ss, -40 C, vin 2.2 V, 5 mA (row startup_time)

Figure: system.t_pg_us, en rising to pg rising, the macro with its sequencer enabled from
reset at 1 MHz (`signoff sim signoff/nepra.toml system --corner slow_cold --at iload=5e-3`).
Limit 25 us. The core is extracted; the other cells are simulated from their netlists.

| attempt | change | ss, -40 C, 2.2 V | tt | ss, -40 C, 3.6 V | netlist |
|---|---|---|---|---|---|
| 0 | as found: operating point by ngspice's transient fallback | 25.50 us | 16.50 us | - | extracted core |
| 1 | the bench from no supply (uic, supplies up in 1 us, reset released at 1 us) | 25.50 us | 16.50 us | - | extracted core |
| 2 | attempt 1 with the soft-start current doubled (xmss W 2, 1 uA into 2.4 pF) | 25.50 us | 15.50 us | 17.50 us | extracted core |

Where the time goes in attempt 1 at ss, -40 C, 2.2 V (system.dat): en at 2 us, vout leaves
0 V at about 9 us, rises at 0.12-0.13 V/us to 1.75 V at 24 us, pgc trips at 24.3 us,
boost_en follows on the third clock edge (26.5 us) and pg on the fourth (27.5 us),
25.50 us after en.

Attempt 2 left the ss, -40 C, 2.2 V figure where it was and took 1 us off at tt, so at
that corner the ramp is not the soft start's: the error amplifier's output is slewing
the pass gate, with the load's mirror in triode while vout is low. It was not kept (the
change was not run through the rest of the benches). Not yet tried: a start-up sink on
vg while pgc is low and the soft start runs, out of the quiescent current once pg is high
(iq_typical reads 119.98 uA at fast_hot, 5 mA, against its 120 uA).
