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

Attempt 2 left the ss, -40 C, 2.2 V figure where it was and took 1 us off at tt. A run of
attempt 2's system deck with vg, ss, fb and the load current written out (same corner)
shows why: ss reaches vin by 13 us and fb is still 0.35 V, so the error amplifier pulls
vg down as far as it can, and vg sits at 0.83-0.77 V from 14 us on, the same 0.770 V it
holds in regulation at 5 mA afterwards. At that gate the 960 um pass is in saturation and
gives about 5.01-5.03 mA whatever vout is, so Cout and the load's mirror share some 13 uA
of surplus (vout 0.13 V/us). The start at this corner is set by the error amplifier's
output floor against the pass's current at vin 2.2 V, not by the soft start; the change
was not kept (it was not run through the rest of the benches). Not yet tried: a lower
floor for vg (the pull-down's cascode bias) or a wider pass, each against PSRR, the
loop's margins and the pass's area.
