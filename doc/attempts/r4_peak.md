# Peak after a 40 mA overload released into 0.5 mA (row r4_peak)

Best figure: 2.97 V at tt against 1.9 V (whole `signoff run signoff/nepra.toml`,
overload bench, extracted core). No fix has been tried yet; this page holds the analysis
that a fix starts from.

| attempt | change | tt peak | run |
|---|---|---|---|
| 0 | first landing, 20 mA overload that the pass carried | 2.26 V | whole signoff run, first landing |
| - | 40 mA overload (drops pg), current limit, window release | 2.97 V | whole signoff run (CI rehearsal) |

What a run shows (scratch copy of benches/overload.spice with vg, the current-limit
node and the vin current saved, `signoff sim` at tt): during the overload vout sits at
0.867 V with the pass at its limit (31 mA, vg 1.229 V) and pg and boost_en low, the
boost held on its replicas. The load falls from 31 mA to 0.5 mA in 200 ns; the pass
current follows it within 0.4-1.9 mA all the way down (vg rises 1.23 -> 1.86 V), and
reaches the load 0.2 us after the edge ends. Integrating the vin current less the load
current over the edge gives 129-148 pF, the output's capacitance, so the record is
self-consistent: the peak is made by 1-2 mA of excess current for 0.4 us, because 1 mA
into 120 pF moves vout 8 V/us. The EA and the current limit are not slow in absolute
terms; the output's charge budget is small. To stay under 1.9 V from 0.867 V the
excess after vout crosses 1.8 V must stay under about 12 pC, so the pass current must
track the load within ~0.5 mA within ~25 ns of vout reaching its target.

That speed is what the boost gives in a legal load step (overshoot 119 mV at tt), but
after pg drops the boost is held, and releasing it with its gates displaced by the
collapse locks vout (design review V4). Candidate fixes, not yet built: keep the boost
running through a collapse that the current limit causes, re-precharging only while
vout is inside the window; a fast over-voltage pull-up of vg from the comparator's
over-voltage side (its 0.2-2 us delay is too slow as drawn); a shunt clamp on vout above
1.85 V during the recovery.
