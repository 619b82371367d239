# Peak after a 40 mA overload released into 0.5 mA (row r4_peak)

Met with attempt 3: 1.847 V at tt, 1.810 V at fast_hot and 1.818 V at slow_cold against
1.9 V (`signoff sim signoff/nepra.toml overload --corner tt`, then fast_hot, slow_cold;
extracted core, the rest schematic, sequencer of kit cells). Before it: 2.97 V at tt.

| attempt | change | tt peak | run |
|---|---|---|---|
| 0 | first landing, 20 mA overload that the pass carried | 2.26 V | whole signoff run, first landing |
| - | 40 mA overload (drops pg), current limit, window release | 2.97 V | whole signoff run (CI rehearsal) |
| 1 | nepra_ovr: pull-up of vg (1 : 25 from a diode) switched by a native pair on ovtap against vref, held-boost only | 2.35 V; with a 1 : 10 pull-up 2.29 V | scratch deck (below) |
| 2 | its input x taken as ovtap at DC and vout's fast rise 1 : 1 (rx 200 kOhm from ovtap, cx 1 pF from vout) | 1.811 V | `signoff sim signoff/nepra.toml overload --corner tt` |
| 3 | mirror W/L 80 for headroom at vin 2.2 V, -40 C; rx and cx switched out while the boost runs; wire loads | 1.847 V; fast_hot 1.810 V | `signoff sim signoff/nepra.toml overload --corner tt` and `--corner fast_hot` |

Scratch deck: benches/loadstep.spice's analog top with the enables as sources (boost_en
high 1-7 us, low 7-20 us), the extracted core from a `signoff sim` run folder, the same
load with 40 mA from 3 to 15 us, run with ngspice at tt; it gives the bench's 2.973 V
with no change, in 36 s instead of 9 min.

## Why the peak

During the overload vout sits at 0.867 V with the pass at its current limit (31 mA, vg
1.229 V), pg and boost_en low, the boost held on its replicas. On the release the pass
current follows the load down within 1-2 mA only while vout is rising: vout's rise
(~10 V/us) pulls vg up through the pass's gate-drain capacitance (~120 uA into Rz). When
the edge ends vout is already at 2.19 V and vg at 1.87 V, short of the ~2.0 V that 0.5 mA
needs; the pass then charges vout until it leaves saturation (2.97 V, 0.03 V from vin).
The EA moves vg at 8 uA, and vg must also charge Cz through Rz, so it takes ~5 us back.

## What was weighed (behavioural sources in the scratch deck, scoping only)

- A shunt on vout above 1.85 V: once vout is held, the Miller pull on vg stops and the
  pass stays at ~8-14 mA; a 100 mS shunt still peaks at 1.99 V sinking 14 mA. Rejected.
- A pull-up current into vg of G (vout - 1.855 V): 1 mS gives 1.98 V, 3 mS 1.93-1.95 V
  (0.18-0.25 mA). vg is the right place (the pass's gm does the work), but a pull-up that
  starts only at the trip is late: vout crosses 1.855-1.9 V in ~5 ns.
- Re-arming the soft start, or keeping the boost running, need the core (EA, boost,
  sequencer); the soft start alone would not move vg faster than the EA's 8 uA.

## Attempt 1: comparator-switched pull-up (scratch, 2.35 V)

A native pair (ovtap against vref, 20 uA tail from the ibias diode) with a 1 : 1.1 mirror
onto h, a PMOS diode at h and a 1 : 25 pull-up into vg, on only with pass_en_h high and
boost_en_h low. 2.35 V: ovtap lags vout by ~0.2 V on the release (the divider's 313 kOhm
against the comparator's input pair and the poly's own capacitance, ~20 ns), so the pull-up
starts at vout ~2.0 V; then overkills: vg to 2.84 V, Cz charged, the pass off, vout fell
to 0 V and came back only through the EA. With 1 : 10 and a compensated input (cx 130 fF,
200 kOhm) 2.29 V.

## Attempt 2: lead on the comparator's input (1.811 V at tt)

x = ovtap at DC through rx (200 kOhm), and all of vout's fast rise through cx (1 pF from
vout), ~200 ns: a recovery's fast rise counts at 1/beta of ovtap's gain, so the pull-up
starts as vout approaches 1.8 V and the pass follows the load down. Sweep (scratch, tt;
pull-up 1 : 10 and rx 400 kOhm unless named): cx's share of the rise 0.649 (compensated)
2.10 V, 0.75 1.97 V, 0.8 with 1 : 20 1.93 V, 0.9 with 1 : 20 1.90 V (rings), 1.0 with rx
200 kOhm 1.805 V; at 1.0, 1 : 5 1.96 V; 0.9 with 1 : 40 and a 40 uA tail 1.95 V, vg to
2.9 V. Real bench at tt: 1.811 V, pg back 4.48 us, vout 1.797 V.
Two faults found before landing it: at slow_cold (vin 2.2 V, -40 C) the W 4 / L 1 mirror
diode left the pair no Vds, the comparator read "over" at 1.76 V and the pull-up held vout
at 1.763 V while the boost was held (scratch); and rx-cx also lead ovtap and, through the
divider, fb: the loop's margin at 5 mA fell from 48.1 to 45.8 deg at tt with the boost
running (`signoff sim signoff/nepra.toml loop --corner tt`).

## Attempt 3: the block as landed (1.847 V at tt, 1.810 V at fast_hot)

Mirror W 40 / L 0.5 and W 50 / L 0.5 (W/L 80; W/L 200 as in the comparator cost speed,
1.87 V at tt in scratch); two native switches open rx from ovtap while the boost runs or
the pass is off, so the boost-active loop sees the divider as before. Scratch: tt 1.844 V
(least vout after it 1.774 V), slow_cold 1.819 V (1.752 V; 1.792 V at the end). Static
trip (block alone, ovtap ideal 37/57 of vout, vg held): 1 uA out at 1.864 V (tt), 1.866 V
(fast_hot), 1.862 V (slow_cold); at 1.854 V at most 0.12 uA, at 1.80 V none.

Open: during the last 50 ns of the release edge the pull-up and the pass ring at
~11 ns (tt scratch: vout 1.73-1.84 V, vg 1.66-2.02 V, growing until the edge ends); the
peak (1.844 V there, 1.847 V on the bench) is the ring's last cycle. After the edge vout
settles without ringing. Tried once: 1 kOhm in the pull-up's source damps it but peaks at
1.96 V (scratch). Not tried: less pull-up gain with a larger share of the fast rise.

| bench (tt unless named) | before | after | command |
|---|---|---|---|
| overload: r4_peak | 2.97 V | 1.847 V | `signoff sim signoff/nepra.toml overload --corner tt` |
| overload at fast_hot: r4_peak | 2.92 V (review run) | 1.810 V | `... overload --corner fast_hot` |
| overload at slow_cold: r4_peak | - | 1.818 V | `... overload --corner slow_cold` |
| overload: t_pg_back_us, vout_end_v | 7.5 us, 1.797 V | 4.48 us, 1.797 V; fast_hot 5.48 us, 1.808 V; slow_cold 4.48 us, 1.794 V | as above |
| pgov: v4_ov_trip, w1_ov_running | 1.831 V | 1.8315 V, 0.9999 | `... pgov --corner tt` |
| loop: pm 0.1 / 5 mA; held | 55.3 / 48.06; 59.5 / 66.1 deg | 55.2 / 48.03; 64.6 / 63.5 deg | `... loop --corner tt` |
| loadstep: under / over | 171.2 / 119.4 mV | 171.5 / 119.5 mV | `... loadstep --corner tt` |
| loadstep fast_hot: under / over | 244.6 / 169.5 mV | 245.3 / 169.7 mV | `... loadstep --corner fast_hot` |
| loadstep slow_cold: under / over | - | 167.5 / 90.4 mV | `... loadstep --corner slow_cold` |
| system: iq (0 mA), startup peak | 108 uA | 108.35 uA, 1.798 V | `... system --corner tt` |
| shdn, ilim, short, stepsys | met | 0.247 uA; 24.6 / 33.4 mA; 0.61 us, 0 us; 0 drops | `... shdn`, `ilim`, `short`, `stepsys --corner tt` |

Not run: the dc bench (boost released at 60 us, read at 5 ms: the block is off then),
mismatch samples of the block (the native pair's offset moves the static trip; ~4.6 mV at
vout per sigma of 3 mV at x is an estimate, not a run), the crossings.
