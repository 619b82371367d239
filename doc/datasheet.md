# NEPRA datasheet

Capacitor-less 1.8 V linear regulator, hard macro on SKY130

## Description

NEPRA regulates a 1.8 V rail for 0.1 to 5 mA from a 2.2 to 3.6 V input over -40 to
125 C with only on-chip capacitance (100 pF inside, 20 pF of the chip's load). It feeds
a 27 MHz FSK transmitter, its antenna driver and a switched-capacitor ADC on an
industrial wireless sensor-node chip. Its headline is load-step undershoot: an
AC-coupled class-AB boost path moves the pass gate on a 0.5 to 5 mA step with 200 ns
edges, from 8 uA of quiescent current a side (-57 / +149 uA into vg for its gate 0.3 V
down / 0.27 V up at tt, the model bench's measured curve). A sequencer
on the always-on 1.8 V rail brings the regulator up from shutdown and reports
power-good; in shutdown it draws leakage.

The regulator is hand-written SPICE on the kit's devices: 5 V devices on the input
rail, native NMOS input pairs, res_high_po and cap_mim_m3_1. The error amplifier, the
boost path and the power-good comparator are drawn as one core (nepra_core); the pass
array, the divider with its capacitor and the level shifters are schematics with
estimated wire loads, not drawn yet, as is a pull-up of the pass gate (nepra_ovr) that
holds vout under 1.9 V when an overload is released with the boost held. The sequencer is synthesisable SystemVerilog,
synthesised to sky130_fd_sc_hd and simulated at transistor level with the rest.

## Block diagram

```
 vin 2.2-3.6 V ──┬──────────────────────┬──────────────────────┬──────────────────────┐
                 │                      │                      │                      │
 ibias 2 uA ──▶ nepra_ea               nepra_boost            nepra_pass             nepra_lvlsh x3
 vref 1.2 V ──▶ folded cascode,        Cc from vout onto      24 PMOS units          vddl -> vin, each
 fb ─────────▶ native pair (8 uA),    two class-AB gates     (960 um / 0.5 um),     with a vddl detector:
                soft start, vg preset, (8 uA a side), pseudo- OFF pull-up,           bias_en, pass_en,
                bias out               resistors set by a     Rz-Cz (3.3 k, 40 pF)   boost_en
                                       replica current,       from vg to vin,
                                       precharge switch       current limit
                   │ vg                   │ vg                     │
                   └──────────────────────┴──────▶ vg ────────────▶│── vpd ══ vout (pin, 0.1-5 mA)
                                                                   │           │
   nepra_pgcmp ◀── taps ── nepra_fb: res_high_po divider (fb 38/57, pgtap 40/57, ovtap 37/57,
   window: 1.71 V rising,            half-unit hysteresis taps), ~40 uA bleeder,
   20 mV hysteresis, over-voltage    100 pF cap_mim_m3_1 on vout
   side; NMOS into vddl ── pgc ──▶ nepra_seq (vddl, clk 1 MHz) ──▶ pg (pin)
                                    en, rst_n ──▶ bias_en / pass_en / boost_en
   nepra_ovr: pull-up of vg from a native pair, ovtap and vout's fast rise against vref,
   armed only while the pass is on and the boost held (the release of an overload)
   nepra_core (drawn) = nepra_ea + nepra_boost + nepra_pgcmp
```

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vin | supply | 2.2-3.6 V | input rail of every analog block |
| vss | ground | 0 V | one substrate ground |
| vout | output | 1.8 V | 0.1-5 mA; 100 pF inside; the chip adds 20 pF |
| vddl | supply | 1.60-1.95 V | always-on logic rail (sequencer, shifter inputs) |
| vref | input | 1.2 V | gates only, no DC current; simulated behind 10 kOhm |
| ibias | input | 2 uA | sunk to vss by a diode-connected 5 V NMOS that is never switched off: the bias source's 2 uA flows into ibias whenever that source is on, shut down too, and is not in the shutdown figure, which counts the vin and vddl pins with the clock running; simulated behind 10 kOhm |
| clk | input | vddl | 1 MHz, 5 ns edges; simulated through 200 Ohm |
| rst_n | input | vddl | asynchronous reset of the sequencer, active low |
| en | input | vddl | asynchronous enable |
| pg | output | vddl | power-good, high when vout is in regulation |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| input voltage vin | 2.2 | 3.0 | 3.6 | V |
| logic rail vddl | 1.60 | 1.80 | 1.95 | V |
| temperature | -40 | 27 | 125 | C |
| load current | 0.1 | | 5 | mA |
| load capacitance outside the macro | | 20 | | pF |
| reference vref | | 1.2 | | V |
| bias current into ibias | | 2 | | uA |
| clock | | 1 | | MHz |

The simulated corners are tt (tt devices, vin 3.0 V, 27 C, vddl 1.80 V), slow_cold (ss,
res and cap high, vin 2.2 V, -40 C, vddl 1.60 V) and fast_hot (ff, res and cap low, vin
3.6 V, 125 C, vddl 1.95 V); a row's conditions may set vin or the temperature apart
from its corner's, and the tables say at which corners each row was run.

## Where the figures come from

The tables below were generated from the previous design's CI run and were not regenerated
after this round's changes (the boost's bias and displacement guard, the deep-dip response,
the EA's ib_boost branch, Rz in p+ diffusion, the redrawn core at 47,577 um2); the figures
of this round are in the design notes and the README's CI run.

Every figure is a transistor-level ngspice simulation except the model bench's
undershoot_model_mv, which comes from the real-number model (model/nepra.sv) with its
parameters from block runs at the same corner. In every bench of signoff/nepra.toml but
boost_bias and boost_gmin, nepra_core is its extracted layout (capacitance only, from
build/layout/nepra_core.gds), and the pass, divider, level shifters and the
sequencer's kit cells are schematics (with nepra_ana's estimated wire loads on the
nets outside the core); boost_bias and boost_gmin read device currents inside the boost and so run on
the core's schematic. The datasheet's own benches (reg, dropout, noise, zout, in
scripts/datasheet.toml) run the same way as the extracted-core benches. signoff labels
every row "on the schematic", because the pass, divider, level shifters and over-voltage
pull-up are not drawn. The core's own configuration (signoff/nepra_core.toml) judges
core_undershoot on the extracted core.
Each table row names its source; the specification rows come from one whole sign-off
run, the datasheet rows and the curves from `make datasheet`, each with its command.
The table says in which files that run's inputs differ from this tree's; a GDS rebuilt
by `make layout` differs in its records' timestamps alone (compared record by record on
the present one).

The benches drive the IP through real source impedances (vref and ibias behind
10 kOhm, the clock through 200 Ohm, logic inputs through 1 kOhm) into the chip's load,
a 5 V NMOS mirror sink (1:10) with 20 pF. Where a bench stands for the settled
sequencer it ties nepra_ana's enables to vddl.

## Electrical characteristics: specification rows

Every row of the locked specification (signoff/nepra.limits.toml) and the project's
own review rows (signoff/nepra.toml). Rows that are not met, or not built, stand in
signoff/pending; see "Unmet and open" below.

<!-- generated:spec -->
Generated by scripts/datasheet.tcl (`make datasheet`); do not edit by hand. From
signoff run signoff/nepra.toml (bash .ci/run on a clean clone of commit 217d370),
the report of the last whole `signoff run signoff/nepra.toml` (written 2026-12-23 19:19 UTC,
verdict OPEN), and its spec/values.csv. Typ is the tt corner (vin 3.0 V, 27 C);
min and max are over tt, slow_cold (ss, 2.2 V, -40 C) and fast_hot (ff, 3.6 V, 125 C),
with the corner in brackets; a 3-sigma row gives both ends of mean -/+ 3 sigma of
30 samples. Status is signoff's.
That run's inputs differ from this tree's files in: build/layout/nepra_core.gds.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Whole circuit regulates after enable, typical corner | iload=0.005 |  | 1.794 |  | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Whole circuit regulates after enable | iload=0.005 | 1.793 (slow_cold) | 1.794 | 1.795 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Output voltage over line and load | iload=0.0001 vdd=2.2 | 1.795 (slow_cold) | 1.798 | 1.815 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line and load | iload=0.0001 vdd=3.6 | 1.795 (slow_cold) | 1.798 | 1.817 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line and load | iload=0.005 vdd=2.2 | 1.793 (slow_cold) | 1.794 | 1.794 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line and load | iload=0.005 vdd=3.6 | 1.793 (slow_cold) | 1.795 | 1.802 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line, load and 3-sigma mismatch, untrimmed | iload=0.0001 vdd=2.2, 3sigma of 30 samples | 1.766 (tt) | 1.766 / 1.827 | 1.847 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line, load and 3-sigma mismatch, untrimmed | iload=0.0001 vdd=3.6, 3sigma of 30 samples | 1.765 (slow_cold) | 1.765 / 1.828 | 1.849 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line, load and 3-sigma mismatch, untrimmed | iload=0.005 vdd=2.2, 3sigma of 30 samples | 1.759 (fast_hot) | 1.761 / 1.824 | 1.827 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line, load and 3-sigma mismatch, untrimmed | iload=0.005 vdd=3.6, 3sigma of 30 samples | 1.76 (tt) | 1.76 / 1.825 | 1.835 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Undershoot, 0.5 to 5 mA step, 200 ns edge |  | 149 (slow_cold) | 171.2 | 245 (fast_hot) | mV | <= 250 | met | core extracted (C); pass, divider, shifters schematic |
| Overshoot, 5 to 0.5 mA step, 200 ns edge |  | 86.34 (slow_cold) | 119.3 | 169.4 (fast_hot) | mV | <= 250 | met | core extracted (C); pass, divider, shifters schematic |
| Settling to within 1% after either edge |  | 0.4156 (fast_hot) | 0.4603 / 0.4568 | 0.5951 (slow_cold) | us | <= 2 | met | core extracted (C); pass, divider, shifters schematic |
| Undershoot, stretch goal |  | 149 (slow_cold) | 171.2 | 245 (fast_hot) | mV | <= 150 | stretch, missed on the schematic | core extracted (C); pass, divider, shifters schematic |
| Loop phase margin at 0.1 and 5 mA, boost path active | iload=0.0001 | 47.03 (fast_hot) | 55.27 | 60.51 (slow_cold) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| Loop phase margin at 0.1 and 5 mA, boost path active | iload=0.005 | 48 (tt) | 48 | 53.48 (fast_hot) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| PSRR at 100 kHz, 5 mA | iload=0.005 | 26.09 (slow_cold) | 33.36 | 33.36 (tt) | dB | >= 25 | met | core extracted (C); pass, divider, shifters schematic |
| PSRR at 1 MHz, 5 mA, stretch goal | iload=0.005 | 13.3 (slow_cold) | 16.77 | 16.77 (tt) | dB | >= 20 | stretch, missed on the schematic | core extracted (C); pass, divider, shifters schematic |
| Enable to power-good at 5 mA | iload=0.005 | 12.5 (fast_hot) | 14.5 | 21.5 (slow_cold) | us | <= 25 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Output peak from enable on, never above 1.9 V | iload=0.0001 | 1.795 (slow_cold) | 1.798 | 1.812 (fast_hot) | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Output peak from enable on, never above 1.9 V | iload=0.005 | 1.793 (slow_cold) | 1.794 | 1.797 (fast_hot) | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Quiescent current, no load, typical | iload=0 |  | 108.4 |  | uA | <= 120 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Quiescent current, no load, any corner | iload=0 | 99.68 (slow_cold) | 108.4 | 114.5 (fast_hot) | uA | <= 200 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Shutdown current at 27 C | temp=27 vdd=3.6 | 0.2425 (slow_cold) | 0.2471 | 0.2933 (fast_hot) | uA | <= 1 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Power-good rising threshold, over 3-sigma mismatch | 3sigma of 30 samples | 1.7 (fast_hot) | 1.701 / 1.72 | 1.72 (tt) | V | >= 1.69, <= 1.73 | met | core extracted (C); pass, divider, shifters schematic |
| Power-good hysteresis |  | 25.11 (slow_cold) | 26.19 | 26.32 (fast_hot) | mV | >= 10, <= 30 | met | core extracted (C); pass, divider, shifters schematic |
| Boost bias shift from leakage at 125 C | temp=125 | 1.539 (fast_hot) | 1.751 | 1.836 (slow_cold) | mV | <= 50 | met | core schematic; pass, divider, shifters schematic |
| Model undershoot against the transistors |  | 2.057 (slow_cold) | 3.648 | 5.085 (fast_hot) | % | <= 20 | met | model |
| Sequencer bench failures |  |  | 0 |  |  | <= 0 | met | logic |
| Sequencer outputs unknown after reset |  |  | 0 |  |  | <= 0 | met | logic |
| Routed sequencer, design-rule violations |  |  | 0 |  |  | <= 0 | met | logic |
| Sequencer setup slack, slow and fast, 5% derate |  |  | 996.4 |  | ns | >= 0 | met | logic |
| Sequencer hold slack, slow and fast, 5% derate |  |  | 0.158 |  | ns | >= 0 | met | logic |
| R1: no overshoot toward vin at enable | iload=0.0001 |  | 1.798 |  | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R1: no overshoot toward vin at enable | iload=0.005 |  | 1.794 |  | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R2: vin up with vddl at 0 leaves vout at 0 |  |  | 0.007366 |  | V | <= 0.1 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R4: pg back within 25 us after a 40 mA overload |  |  | 4.483 |  | us | <= 25 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R4: vout back within 3% after a 40 mA overload |  |  | 1.797 |  | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R4: no peak above 1.9 V on the recovery |  |  | 1.848 |  | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R5: pg stays low with vin absent |  |  | 0.0001548 |  | V | <= 0.2 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R6: phase margin with the boost held | iload=0.0001 | 51.75 (fast_hot) | 64.77 | 88.79 (slow_cold) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| R6: phase margin with the boost held | iload=0.005 | 47.67 (slow_cold) | 63.48 | 73.14 (fast_hot) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| R7: vg follows vin at 100 kHz (within -3 to +1 dB) | iload=0.005 | 0.2866 (fast_hot) | 0.329 | 0.8414 (slow_cold) | dB | >= -3, <= 1 | met | core extracted (C); pass, divider, shifters schematic |
| the PSRR runs regulate: vout at their operating point | iload=0.005 | 1.793 (slow_cold) | 1.795 | 1.802 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| the PSRR runs at the hot low-supply crossings regulate: vout at their operating point | iload=0.005 temp=125 vdd=2.2 | 1.794 (fast_hot) |  | 1.798 (slow_cold) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| V3: PSRR at 100 kHz, 5 mA, vin 2.2 V, 125 C | iload=0.005 temp=125 vdd=2.2 | 24.35 (slow_cold) |  | 27.85 (fast_hot) | dB | >= 25 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| R8: the boost's net DC current into vg (at -40, 27 and 125 C) | temp=-40 | 0.4553 (fast_hot) | 0.5418 | 0.6325 (slow_cold) | uA | <= 0.75 | met | core schematic; pass, divider, shifters schematic |
| R8: the boost's net DC current into vg (at -40, 27 and 125 C) | temp=27 | 0.2824 (fast_hot) | 0.3667 | 0.453 (slow_cold) | uA | <= 0.75 | met | core schematic; pass, divider, shifters schematic |
| R8: the boost's net DC current into vg (at -40, 27 and 125 C) | temp=125 | 0.0549 (slow_cold) | 0.1966 | 0.3573 (fast_hot) | uA | <= 0.75 | met | core schematic; pass, divider, shifters schematic |
| R9: boost gate shift at 27 C with gmin 1e-15 | temp=27 | 0.007618 (fast_hot) | 0.01904 | 0.04403 (slow_cold) | mV | <= 2 | met | core schematic; pass, divider, shifters schematic |
| V2: boost gates move under 1 mV with gmin and abstol 1000x lower |  | 0.02573 (slow_cold) |  | 0.02573 (slow_cold) | mV | <= 1 | met | core schematic; pass, divider, shifters schematic |
| V5: power-good hysteresis nearly flat over the corners (20 mV by divider taps) |  | 25.11 (slow_cold) | 26.19 | 26.32 (fast_hot) | mV | >= 18, <= 28 | met | core extracted (C); pass, divider, shifters schematic |
| V5: power-good hysteresis at ss, 125 C, vin 2.2 V | temp=125 | 26.43 (slow_cold) |  | 26.43 (slow_cold) | mV | >= 18, <= 28 | met | core extracted (C); pass, divider, shifters schematic |
| V4: the over-voltage side releases pgc between the regulated output and the window's top |  | 1.83 (fast_hot) | 1.832 | 1.832 (slow_cold) | V | >= 1.82, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| W1: with the boost running, vout above the over-voltage trip leaves pgc high (pgc's low over vddl) |  | 0.9999 (slow_cold) | 0.9999 | 0.9999 (fast_hot) |  | >= 0.9 | met | core extracted (C); pass, divider, shifters schematic |
| R12: pg on the fourth clock edge after pgc rises | iload=0.005 |  | 4 |  |  | >= 4, <= 4 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R12: boost_en on the third clock edge after pgc rises | iload=0.005 |  | 3 |  |  | >= 3, <= 3 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| V4: the pass current limit leaves at least 7 mA (5 mA and 40%) with vout in its window |  | 9.703 (fast_hot) | 24.63 | 28.23 (slow_cold) | mA | >= 7 | met | core extracted (C); pass, divider, shifters schematic |
| V4: a 1 Ohm short of vout draws at most 60 mA |  | 16 (fast_hot) | 33.44 | 46.67 (slow_cold) | mA | <= 60 | met | core extracted (C); pass, divider, shifters schematic |
| V4: vout back within 1.746-1.854 V within 25 us after a 10 us output short |  | 0.5563 (fast_hot) | 0.6074 | 0.6074 (tt) | us | <= 25 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| V4: pg never high while vout is outside 1.746-1.854 V after the short |  | 0 (tt) | 0 | 0 (tt) | us | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Legal load steps at four clock phases leave pg high |  |  | 0 |  |  | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Legal load steps at four clock phases leave boost_en high |  |  | 0 |  |  | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Load-step undershoot of the real-number model (0.5 -> 5 mA, 200 ns) |  | 152.1 (slow_cold) | 177.5 | 232.5 (fast_hot) | mV | <= 250 | met | model |
<!-- end:spec -->

## Electrical characteristics: datasheet rows

Rows an LDO datasheet carries beyond the specification, from the benches of
scripts/datasheet.toml (outside CI) and from the plot runs:

- line regulation: one operating point each at vin 2.2 and 3.6 V, at 5 mA and at 0.1 mA,
  at the corner's process, temperature and vddl (benches/reg.spice);
- load regulation: 0.1 and 5 mA at the corner's vin, the load current read at the sink;
- dropout at 5 mA: vin - vout where vout is 18 mV (1%) below its value at vin 3.0 V, vin
  found by bisection of operating points (benches/dropout.spice);
- output noise from .noise, 10 Hz to 100 kHz at 5 mA, with the sequencer's outputs held
  at vddl as after start-up. ngspice has no periodic noise analysis, and the clock is
  not in this bench: the figure is the continuous-time estimate from .noise and leaves
  the clock's feedthrough out. It includes the thermal noise of the 10 kOhm in series
  with vref (listed apart). The kit gives its fully-on switches negative channel noise;
  the bench prints the magnitude of those shares (they read negligible here) and that
  the poly resistors do make noise (benches/noise.spice, benches/meas/meas.tcl
  meas::noise);
- output impedance: an AC current into vout at 5 mA and at 0.1 mA (benches/zout.spice);
- the load step with the boost held, crossover, gain margin and loop gain from the
  loadstep and loop runs at tt.

The model's undershoot is in the specification table (rows model_agreement and
model_undershoot, bench model: the real-number model against the extracted core).

The datasheet runs and the curves below were made by `make datasheet` in the previous
round, on the design of commit 7f1f0ba, and not rerun since: the EA's nb switch (now W 16)
moves PSRR by about 1 dB at 100 kHz and 1-3 dB at 1 MHz (whole-run figures above), and
nepra_ovr, off while the boost runs, is not in those runs.

<!-- generated:runs -->
Generated by scripts/datasheet.tcl from the runs of `make datasheet`
(scripts/datasheet.toml, outside CI), each row with its command; do not edit by hand.
The spec/ folder of each run holds its deck and log.

| Parameter | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Line regulation, vin 2.2 to 3.6 V, 5 mA | 0.2057 (slow_cold) | 0.3651 | 5.059 (fast_hot) | mV/V | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Line regulation, vin 2.2 to 3.6 V, 0.1 mA | 0.1795 (slow_cold) | 0.3121 | 1.079 (fast_hot) | mV/V | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Load regulation, 0.1 to 5 mA, corner's vin | 0.4507 (slow_cold) | 0.7554 | 3.067 (fast_hot) | mV/mA | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Dropout at 5 mA: vin - vout where vout is 18 mV below its value at vin 3.0 V | 98.7 (tt) | 98.7 | 251.9 (fast_hot) | mV | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output noise, 10 Hz to 100 kHz, 5 mA (vref behind 10 kOhm) | 81.14 (tt) | 81.14 | 112 (fast_hot) | uV rms | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output noise density at 1 kHz, 5 mA | 710.2 (slow_cold) | 755.2 | 1274 (fast_hot) | nV/rtHz | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output noise density at 10 kHz, 5 mA | 286.8 (tt) | 286.8 | 335.3 (slow_cold) | nV/rtHz | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| of which the circuit's poly resistors | 6.297 (slow_cold) | 7.449 | 8.832 (fast_hot) | uV rms | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| of which the bench's 10 kOhm source resistors | 1.391 (slow_cold) | 1.473 | 1.66 (fast_hot) | uV rms | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| negative shares (the kit's fully-on switches), magnitude | 0.04589 (slow_cold) | 0.1693 | 0.1693 (tt) | uV rms | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 10 kHz, 5 mA | 0.3206 (slow_cold) | 0.3405 | 0.9386 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 100 kHz, 5 mA | 3.133 (slow_cold) | 3.282 | 4.075 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 1 MHz, 5 mA | 21.58 (slow_cold) | 25.52 | 33.62 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 10 kHz, 0.1 mA | 2.99 (slow_cold) | 3.924 | 6.444 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 100 kHz, 0.1 mA | 29.03 (slow_cold) | 37.17 | 52.09 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 1 MHz, 0.1 mA | 229.5 (slow_cold) | 341.8 | 567.8 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Undershoot with the boost held, 0.5 to 5 mA, 200 ns |  | 1177 |  | mV | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loadstep --corner tt --at boost=0 -j 1 --out build/datasheet/loadstep_held` |
| Overshoot with the boost held, 5 to 0.5 mA, 200 ns |  | 732.6 |  | mV | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loadstep --corner tt --at boost=0 -j 1 --out build/datasheet/loadstep_held` |
| Loop crossover, boost active, 0.1 mA |  | 2841 |  | kHz | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
| Loop crossover, boost active, 5 mA |  | 19140 |  | kHz | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
| Gain margin, boost active, 0.1 mA |  | 31.66 |  | dB | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
| Gain margin, boost active, 5 mA |  | 12.44 |  | dB | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
| Loop gain at 10 Hz, boost active, 5 mA |  | 76.76 |  | dB | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
<!-- end:runs -->

## Typical curves

Each curve is a run of `make datasheet` at tt unless it says otherwise, made into a
plot by scripts/plot/*.gp (gnuplot) from the run folder's data (scripts/plotdata.tcl
computes the loop gain by Tian's method and the PSRR). Source: the core extracted
(capacitance only), the rest schematic.

Load step, 0.5 -> 5 -> 0.5 mA with 200 ns edges, boost active and held
(`signoff sim scripts/datasheet.toml loadstep --corner tt` and the same with
`--at boost=0`):

![load step](loadstep.png)

Loop gain and phase by Tian's method at the pass drain, at 0.1 and 5 mA, boost active
and held (`signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3`):

![loop gain](loop.png)

PSRR at 5 mA at the three corners (`signoff sim scripts/datasheet.toml psrr --corner
tt,slow_cold,fast_hot --at iload=5e-3`):

![PSRR](psrr.png)

Start-up of the whole macro with its sequencer at transistor level, 5 mA: rst_n
released at 1 us, en at 2 us (`signoff sim scripts/datasheet.toml system --corner tt
--at iload=5e-3`):

![start-up](startup.png)

Output impedance at 5 and 0.1 mA (benches/zout.spice, from the tt run of the
datasheet benches) and output noise density at 5 mA (benches/noise.spice, .noise):

![output impedance](zout.png)

![output noise](noise.png)

## Sequencer

nepra_seq (rtl/nepra_seq.sv) runs from clk on vddl; edges count from the first rising
clock edge after the event.

| event | edge | action |
|---|---|---|
| rst_n low or en low | at once (asynchronous) | bias_en, pass_en, boost_en, pg low; boost gates precharged to their replicas |
| en rises | 2 (synchroniser) | bias_en high: bias, EA and comparator on, vg preset |
| | 5 (N_BIAS = 3 later) | pass_en high: soft-start ramp, vout rises |
| pgc rises (vout at the 1.71 V trip) | 2 | seen by the synchroniser |
| | 3 | boost_en high (two synchronised samples high, pass on) |
| | 4 | pg high |
| pgc low for 4 synchronised cycles | | boost_en and pg low (boost re-precharged); shorter dips, load steps included, leave them; with the two-flop synchroniser pg stays high for up to about 6 us after vout falls below the trip (design review W5) |
| dip high (vout below about 1.33 V, deep-dip comparator in nepra_pgcmp) | at once (asynchronous) | boost_en, pg and the pgc synchroniser low; after the dip boost_en returns on the third edge after pgc rises, pg on the fourth (a short of any length, design review X6) |

The system run checks edges 3 and 4 (rows r12_boost_edge, r12_pg_edge); the
start-up figure above shows the order.

## Layout

| part | state | size |
|---|---|---|
| nepra_core (EA, boost path, power-good comparator) | drawn in one Magic script (layout/nepra_core.tcl), DRC clean and LVS matched (`signoff run signoff/nepra_core.toml`) | 164.8 x 300.2 um, 49,464 um2 (plan: 0.05 mm2), as `make layout` and signoff print it |
| nepra_pass, nepra_fb (with the 100 pF MIM), Cz, nepra_lvlsh, nepra_ovr, nepra_seq | not drawn | plan: macro ~0.12 mm2 with the MIMs over the pass array |

The core's floorplan: 19 rows of devices with the pseudo-resistors grouped and placed
first, the boost's gate nets on met3 tracks with their neighbouring tracks left empty, the
comparator's output inverters' inputs (dpn, pgn) each between two vddl tracks and their
spines between two vddl columns, and 100 spines (`make layout` prints the count and size).
The EA's input pair and the comparator's four pairs are two halves a side drawn A B B A
between end dummies (common centroid).

![core layout](nepra_core.png)

## Unmet and open

As signoff/pending lists them at this commit; the figures are the final CI rehearsal's
(`signoff run signoff/nepra.toml` on a clean clone) unless said.

- **PSRR at 100 kHz, vin 2.2 V, 125 C** (review V3): 24.3 dB at ss against 25 dB (27.9 dB
  at ff); the boost's bias source leaves the EA's bias output device 0.44 V at ss, 125 C.
  Records: doc/attempts/psrr_100k.md.
- **Stretch rows**: undershoot up to 245 mV against 150 mV; PSRR at 1 MHz 13.3-16.8 dB
  against 20 dB. They gate nothing.
- **Crossings** (`make crossings`, doc/crossings.md, rerun on these circuits): undershoot
  263-265 mV at 125 C with vin 2.2 V, PSRR under 25 dB there, vg over-tracking, phase
  margin 38.4 deg at ss, -40 C, vin 3.6 V and 44.9 deg at ff with res/cap high, and the
  boost's DC balance with low-resistance poly.
- **Review findings not fixed** (doc/design_review.rst): W3, a short shorter than the pg
  filter leaves the boost's gates displaced with boost_en high (not attempted); W4, about
  2.3 V across a thin-oxide pull-down for 0.1-0.3 us on a fast short edge at ss, -40 C
  (not attempted); W6, the precharge switches' charge at release (0.5 mV on the gates
  extracted); W7, the pseudo-resistors' gate bias takes ms to settle after enable (a
  preset was tried and not merged: it needed a core over its area budget). W1 and W2 are
  fixed (rows w1_ov_running and r4_peak).
- **nepra_ovr at low gmin** (ovr_gmin): with the over-voltage pull-up in the DC bench top,
  the operating point at 1000x lower gmin and abstol moved vout by 847 mV at slow_cold;
  not analysed, and the bench top leaves the block out.
- **Release ring**: the over-voltage pull-up and the pass ring at ~11 ns for the last
  ~50 ns of an overload's release edge (vout 1.73-1.84 V at tt); the peak row is met.
