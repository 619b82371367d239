# NEPRA datasheet

Capacitor-less 1.8 V linear regulator, hard macro on SKY130

## Description

NEPRA regulates a 1.8 V rail for 0.1 to 5 mA from a 2.2 to 3.6 V input over -40 to
125 C with only on-chip capacitance (100 pF inside, 20 pF of the chip's load). It feeds
a 27 MHz FSK transmitter, its antenna driver and a switched-capacitor ADC on an
industrial wireless sensor-node chip. Its headline is load-step undershoot: an
AC-coupled class-AB boost path moves the pass gate on a 0.5 to 5 mA step with 200 ns
edges, from 8 uA of quiescent current a side (-59 uA into vg for its gate 0.32 V down and
+16 uA at the 64 mV that its clamp lets it rise, at tt: the model bench's measured curve in
the CI run of 6dbb881). A sequencer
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

The specification table below is generated from the whole sign-off run of this design in
the CI run of 6dbb881; the datasheet's own rows and the curves from `make datasheet` on the
same commit after that run. The tables carry no figure of an earlier design.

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
The table says in which files that run's inputs differ from this tree's.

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
the CI run of commit 6dbb881 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores),
the report of the last whole `signoff run signoff/nepra.toml` (written 2026-12-25 02:23 UTC,
verdict OPEN), and its spec/values.csv. Typ is the tt corner (vin 3.0 V, 27 C);
min and max are over tt, slow_cold (ss, 2.2 V, -40 C) and fast_hot (ff, 3.6 V, 125 C),
with the corner in brackets; a 3-sigma row gives both ends of mean -/+ 3 sigma of
30 samples. Status is signoff's.
That run's inputs are this tree's files.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Whole circuit regulates after enable, typical corner | iload=0.005 |  | 1.794 |  | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Whole circuit regulates after enable | iload=0.005 | 1.792 (slow_cold) | 1.794 | 1.796 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Output voltage over line and load | iload=0.0001 vdd=2.2 | 1.795 (slow_cold) | 1.798 | 1.812 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line and load | iload=0.0001 vdd=3.6 | 1.794 (slow_cold) | 1.798 | 1.814 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line and load | iload=0.005 vdd=2.2 | 1.791 (fast_hot) | 1.794 | 1.794 (tt) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line and load | iload=0.005 vdd=3.6 | 1.792 (slow_cold) | 1.794 | 1.798 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line, load and 3-sigma mismatch, untrimmed | iload=0.0001 vdd=2.2, 3sigma of 30 samples | 1.773 (slow_cold) | 1.774 / 1.823 | 1.84 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line, load and 3-sigma mismatch, untrimmed | iload=0.0001 vdd=3.6, 3sigma of 30 samples | 1.772 (slow_cold) | 1.773 / 1.823 | 1.842 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line, load and 3-sigma mismatch, untrimmed | iload=0.005 vdd=2.2, 3sigma of 30 samples | 1.764 (fast_hot) | 1.769 / 1.819 | 1.819 (tt) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Output voltage over line, load and 3-sigma mismatch, untrimmed | iload=0.005 vdd=3.6, 3sigma of 30 samples | 1.769 (tt) | 1.769 / 1.82 | 1.827 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| Undershoot, 0.5 to 5 mA step, 200 ns edge |  | 160 (slow_cold) | 177.7 | 232.6 (fast_hot) | mV | <= 250 | met | core extracted (C); pass, divider, shifters schematic |
| Overshoot, 5 to 0.5 mA step, 200 ns edge |  | 106.3 (slow_cold) | 129.4 | 177.6 (fast_hot) | mV | <= 250 | met | core extracted (C); pass, divider, shifters schematic |
| Settling to within 1% after either edge |  | 0.418 (fast_hot) | 0.4284 / 0.4445 | 0.4609 (slow_cold) | us | <= 2 | met | core extracted (C); pass, divider, shifters schematic |
| Undershoot, 0.5 to 5 mA step, 200 ns edge, 125 C, vin 2.2 V | temp=125 vdd=2.2 | 252.1 (fast_hot) |  | 262.3 (slow_cold) | mV | <= 250 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| Overshoot, 5 to 0.5 mA step, 200 ns edge, 125 C, vin 2.2 V | temp=125 vdd=2.2 | 193.6 (slow_cold) |  | 198.4 (fast_hot) | mV | <= 250 | met | core extracted (C); pass, divider, shifters schematic |
| Settling to within 1% after either edge, 125 C, vin 2.2 V | temp=125 vdd=2.2 | 0.4596 (fast_hot) |  | 0.6596 (slow_cold) | us | <= 2 | met | core extracted (C); pass, divider, shifters schematic |
| Undershoot, stretch goal |  | 160 (slow_cold) | 177.7 | 232.6 (fast_hot) | mV | <= 150 | stretch, missed on the schematic | core extracted (C); pass, divider, shifters schematic |
| Loop phase margin at 0.1 and 5 mA, boost path active | iload=0.0001 | 47.12 (fast_hot) | 52.17 | 56.69 (slow_cold) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| Loop phase margin at 0.1 and 5 mA, boost path active | iload=0.005 | 51.9 (tt) | 51.9 | 57.8 (slow_cold) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| Loop phase margin at 0.1 and 5 mA, boost path active, ss, -40 C, vin 3.6 V | iload=0.0001 vdd=3.6 | 56.82 (slow_cold) |  | 56.82 (slow_cold) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| Loop phase margin at 0.1 and 5 mA, boost path active, ss, -40 C, vin 3.6 V | iload=0.005 vdd=3.6 | 46.25 (slow_cold) |  | 46.25 (slow_cold) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| PSRR at 100 kHz, 5 mA | iload=0.005 | 36.4 (slow_cold) | 41.18 | 41.18 (tt) | dB | >= 25 | met | core extracted (C); pass, divider, shifters schematic |
| PSRR at 100 kHz, 5 mA, 125 C, vin 2.2 V | iload=0.005 temp=125 vdd=2.2 | 30.33 (slow_cold) |  | 31.82 (fast_hot) | dB | >= 25 | met | core extracted (C); pass, divider, shifters schematic |
| PSRR at 1 MHz, 5 mA, stretch goal | iload=0.005 | 22.21 (slow_cold) | 28.49 | 28.49 (tt) | dB | >= 20 | stretch, met on the schematic | core extracted (C); pass, divider, shifters schematic |
| Enable to power-good at 5 mA | iload=0.005 | 13.5 (fast_hot) | 16.5 | 25.5 (slow_cold) | us | <= 25 | unmet (pending) | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Output peak from enable on, never above 1.9 V | iload=0.0001 | 1.795 (slow_cold) | 1.797 | 1.811 (fast_hot) | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Output peak from enable on, never above 1.9 V | iload=0.005 | 1.792 (slow_cold) | 1.794 | 1.8 (fast_hot) | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Quiescent current, no load, typical | iload=0 |  | 111.8 |  | uA | <= 120 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Quiescent current, no load, any corner | iload=0 | 103 (slow_cold) | 111.8 | 118.4 (fast_hot) | uA | <= 200 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Shutdown current at 27 C | temp=27 vdd=3.6; vin and vddl pins, clock running; the bias source's 2 uA into ibias not counted | 0.2426 (slow_cold) | 0.2471 | 0.2934 (fast_hot) | uA | <= 1 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Power-good rising threshold, over 3-sigma mismatch | 3sigma of 30 samples | 1.702 (fast_hot) | 1.703 / 1.718 | 1.718 (tt) | V | >= 1.69, <= 1.73 | met | core extracted (C); pass, divider, shifters schematic |
| Power-good hysteresis |  | 22.81 (slow_cold) | 23.7 | 23.85 (fast_hot) | mV | >= 10, <= 30 | met | core extracted (C); pass, divider, shifters schematic |
| Boost bias shift from leakage at 125 C | temp=125 | 3.636 (fast_hot) | 4.075 | 4.196 (slow_cold) | mV | <= 50 | met | core schematic; pass, divider, shifters schematic |
| Model undershoot against the transistors |  | | | | % | <= 20 | unmet (pending) | model |
| Sequencer bench failures |  |  | 0 |  |  | <= 0 | met | logic |
| Sequencer outputs unknown after reset |  |  | 0 |  |  | <= 0 | met | logic |
| Routed sequencer, design-rule violations |  |  | 0 |  |  | <= 0 | met | logic |
| Sequencer setup slack, slow and fast, 5% derate |  |  | 996.4 |  | ns | >= 0 | met | logic |
| Sequencer hold slack, slow and fast, 5% derate |  |  | 0.159 |  | ns | >= 0 | met | logic |
| R1: no overshoot toward vin at enable | iload=0.0001 |  | 1.797 |  | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R1: no overshoot toward vin at enable | iload=0.005 |  | 1.794 |  | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R2: vin up with vddl at 0 leaves vout at 0 |  |  | 0.01619 |  | V | <= 0.1 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R4: pg back within 25 us after a 40 mA overload |  |  | 4.483 |  | us | <= 25 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R4: vout back within 3% after a 40 mA overload |  |  | 1.797 |  | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R4: no peak above 1.9 V on the recovery |  |  | 1.805 |  | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R5: pg stays low with vin absent |  |  | 0.0001547 |  | V | <= 0.2 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R6: phase margin with the boost held | iload=0.0001 | 73.53 (fast_hot) | 79.57 | 79.57 (tt) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| R6: phase margin with the boost held | iload=0.005 | 60.31 (slow_cold) | 61.66 | 64.4 (fast_hot) | deg | >= 45 | met | core extracted (C); pass, divider, shifters schematic |
| R7: vg follows vin at 100 kHz (within -3 to +1 dB) | iload=0.005 | 0.2887 (fast_hot) | 0.3321 | 0.8709 (slow_cold) | dB | >= -3, <= 1 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the load-step runs regulate: vout just before the first step |  | 1.794 (slow_cold) | 1.797 | 1.809 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the load-step runs at the hot low-supply crossings regulate: vout just before the first step | temp=125 vdd=2.2 | 1.8 (slow_cold) |  | 1.807 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the loop runs regulate: vout at the operating point, boost active | iload=0.0001 | 1.795 (slow_cold) | 1.799 | 1.815 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the loop runs regulate: vout at the operating point, boost active | iload=0.005 | 1.793 (slow_cold) | 1.795 | 1.8 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the loop runs regulate: vout at the operating point, boost held | iload=0.0001 | 1.795 (slow_cold) | 1.798 | 1.811 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the loop runs regulate: vout at the operating point, boost held | iload=0.005 | 1.792 (slow_cold) | 1.794 | 1.796 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the loop runs at ss, -40 C, vin 3.6 V regulate: vout at the operating point, boost active | iload=0.0001 vdd=3.6 | 1.795 (slow_cold) |  | 1.795 (slow_cold) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the loop runs at ss, -40 C, vin 3.6 V regulate: vout at the operating point, boost active | iload=0.005 vdd=3.6 | 1.793 (slow_cold) |  | 1.793 (slow_cold) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the current-limit run regulates before its load ramp |  | 1.791 (slow_cold) | 1.796 | 1.807 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the model bench's transistor load step regulates before the step |  | | | | V | >= 1.746, <= 1.854 | unmet (pending) | model |
| X7: the dc runs have settled: vout moves less than 0.2 mV over their last 50 us | iload=0.0001 vdd=2.2 | 0.001 (tt) | 0.001 | 0.713 (fast_hot) | mV | <= 0.2 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| X7: the dc runs have settled: vout moves less than 0.2 mV over their last 50 us | iload=0.0001 vdd=3.6 | 0.049 (slow_cold) | 0.053 | 0.721 (fast_hot) | mV | <= 0.2 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| X7: the dc runs have settled: vout moves less than 0.2 mV over their last 50 us | iload=0.005 vdd=2.2 | 0.001 (tt) | 0.001 | 0.711 (fast_hot) | mV | <= 0.2 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| X7: the dc runs have settled: vout moves less than 0.2 mV over their last 50 us | iload=0.005 vdd=3.6 | 0.049 (slow_cold) | 0.053 | 0.733 (fast_hot) | mV | <= 0.2 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| X7: the dc runs of the 30 mismatch samples have settled, every sample | iload=0.0001 vdd=2.2, each of 30 samples | 0 (tt) | 0 .. 0.006 | 0.83 (fast_hot) | mV | <= 0.2 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| X7: the dc runs of the 30 mismatch samples have settled, every sample | iload=0.0001 vdd=3.6, each of 30 samples | 0.022 (slow_cold) | 0.027 .. 0.075 | 0.87 (fast_hot) | mV | <= 0.2 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| X7: the dc runs of the 30 mismatch samples have settled, every sample | iload=0.005 vdd=2.2, each of 30 samples | 0 (tt) | 0 .. 0.006 | 0.833 (fast_hot) | mV | <= 0.2 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| X7: the dc runs of the 30 mismatch samples have settled, every sample | iload=0.005 vdd=3.6, each of 30 samples | 0.022 (slow_cold) | 0.027 .. 0.076 | 0.887 (fast_hot) | mV | <= 0.2 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| the PSRR runs regulate: vout at their operating point | iload=0.005 | 1.793 (slow_cold) | 1.795 | 1.8 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| the PSRR runs at the hot low-supply crossings regulate: vout at their operating point | iload=0.005 temp=125 vdd=2.2 | 1.793 (fast_hot) |  | 1.796 (slow_cold) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| R8: the boost's net DC current into vg (at -40, 27 and 125 C) | temp=-40 | 0.4076 (fast_hot) | 0.5094 | 0.5999 (slow_cold) | uA | <= 0.75 | met | core schematic; pass, divider, shifters schematic |
| R8: the boost's net DC current into vg (at -40, 27 and 125 C) | temp=27 | 0.1824 (fast_hot) | 0.2231 | 0.2633 (slow_cold) | uA | <= 0.75 | met | core schematic; pass, divider, shifters schematic |
| R8: the boost's net DC current into vg (at -40, 27 and 125 C) | temp=125 | 0.2791 (slow_cold) | 0.4314 | 0.5899 (fast_hot) | uA | <= 0.75 | met | core schematic; pass, divider, shifters schematic |
| R9: boost gate shift at 27 C with gmin 1e-15 | temp=27 | 0.4831 (fast_hot) | 0.8883 | 1.265 (slow_cold) | mV | <= 2 | met | core schematic; pass, divider, shifters schematic |
| V2: boost gates move under 1 mV with gmin and abstol 1000x lower |  | 0.1265 (slow_cold) |  | 0.1265 (slow_cold) | mV | <= 1 | met | core schematic; pass, divider, shifters schematic |
| V5: power-good hysteresis nearly flat over the corners and 30 mismatch samples, every sample (20 mV by divider taps) | each of 30 samples | 20.63 (slow_cold) | 21.63 .. 26.56 | 26.71 (fast_hot) | mV | >= 18, <= 28 | met | core extracted (C); pass, divider, shifters schematic |
| V5: power-good hysteresis at ss, 125 C, vin 2.2 V | temp=125 | 23.92 (slow_cold) |  | 23.92 (slow_cold) | mV | >= 18, <= 28 | met | core extracted (C); pass, divider, shifters schematic |
| V4: the over-voltage side releases pgc between the regulated output and the window's top |  | 1.831 (fast_hot) | 1.832 | 1.832 (slow_cold) | V | >= 1.82, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| W1: with the boost running, vout above the over-voltage trip leaves pgc high (pgc's low over vddl) |  | 0.9999 (tt) | 0.9999 | 1 (fast_hot) |  | >= 0.9 | met | core extracted (C); pass, divider, shifters schematic |
| R12: pg on the fourth clock edge after pgc rises | iload=0.005 | 4 (tt) | 4 | 4 (tt) |  | >= 4, <= 4 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| R12: boost_en on the third clock edge after pgc rises | iload=0.005 | 3 (tt) | 3 | 3 (tt) |  | >= 3, <= 3 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| V4: the pass current limit leaves at least 7 mA (5 mA and 40%) with vout in its window |  | 12.86 (fast_hot) | 28.23 | 30.22 (slow_cold) | mA | >= 7 | met | core extracted (C); pass, divider, shifters schematic |
| V4: a 1 Ohm short of vout draws at most 60 mA |  | 15.99 (fast_hot) | 33.43 | 46.64 (slow_cold) | mA | <= 60 | met | core extracted (C); pass, divider, shifters schematic |
| V4: vout back within 1.746-1.854 V within 25 us after a 10 us output short applied after pg |  | 1.058 (tt) | 1.058 | 8.948 (slow_cold) | us | <= 25 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| V4: pg never high while vout is outside 1.746-1.854 V after a 10 us short |  | 0 (tt) | 0 | 0 (tt) | us | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| X6: boost_en never high while vout is outside 1.746-1.854 V after a 10 us short |  | 0 (tt) | 0 | 0 (tt) | us | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| X6: no peak above 1.9 V on the release of a 10 us short |  | 1.792 (slow_cold) | 1.794 | 1.802 (fast_hot) | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| X6: vout back within 1.746-1.854 V within 25 us after a 2 us output short applied after pg | tshort=2e-06 |  | 0.9684 |  | us | <= 25 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| X6: pg never high while vout is outside 1.746-1.854 V after a 2 us short | tshort=2e-06 |  | 0 |  | us | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| X6: boost_en never high while vout is outside 1.746-1.854 V after a 2 us short | tshort=2e-06 |  | 0 |  | us | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| X6: no peak above 1.9 V on the release of a 2 us short | tshort=2e-06 |  | 1.794 |  | V | <= 1.9 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Legal load steps at four clock phases leave pg high |  |  | 0 |  |  | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Legal load steps at four clock phases leave boost_en high |  |  | 0 |  |  | <= 0 | met | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Load-step undershoot of the real-number model (0.5 -> 5 mA, 200 ns) |  | | | | mV | <= 250 | unmet (pending) | model |
| X6: deep dip trips on a falling vout, far below the pg trip (1.689 V) and above the pass's dropout floor |  | 1.311 (tt) | 1.311 / 1.311 | 1.313 (fast_hot) | V | >= 1.25, <= 1.45 | met | core extracted (C); pass, divider, shifters schematic |
| X6: deep dip releases on a rising vout below the pg trip |  | 1.431 (slow_cold) | 1.459 / 1.459 | 1.483 (fast_hot) | V | >= 1.25, <= 1.5 | met | core extracted (C); pass, divider, shifters schematic |
| X6: deep dip within 0.5 us of a short's 10 ns edge |  | 180.5 (fast_hot) | 229.8 | 268.6 (slow_cold) | ns | <= 500 | met | core extracted (C); pass, divider, shifters schematic |
| X6: dip low (below 0.1 vddl) with vout at 1.8 V |  | 1.377e-09 (tt) | 1.377e-09 | 6.486e-08 (slow_cold) | of vddl | <= 0.1 | met | core extracted (C); pass, divider, shifters schematic |
| X6: dip high (above 0.9 vddl) with vout at 1.0 V |  | 1 (fast_hot) | 1 | 1 (slow_cold) | of vddl | >= 0.9 | met | core extracted (C); pass, divider, shifters schematic |
| X6: dip low again (below 0.1 vddl) after vout returns to 1.8 V |  | 7.011e-06 (slow_cold) | 1.78e-05 | 2.735e-05 (fast_hot) | of vddl | <= 0.1 | met | core extracted (C); pass, divider, shifters schematic |
| X6: dip held high (above 0.9 vddl) with vout shorted to 0 |  | 0.996 (slow_cold) | 1 | 1 (tt) | of vddl | >= 0.9 | met | core extracted (C); pass, divider, shifters schematic |
| X6: the thin-oxide pull-down's vx - gp stays within its rating while vout is shorted and released |  | 1.696 (fast_hot) | 1.88 | 1.992 (slow_cold) | V | <= 1.95 | unmet (pending) | core extracted (C); pass, divider, shifters schematic |
| Z1: every 1.8 V device of the extracted core within its rating (gate-source, gate-drain, drain-source, gate-bulk) from the supplies' rise through enable and start-up | iload=0 | 1.698 (slow_cold) | 1.908 | 2.067 (fast_hot) | V | <= 1.95 | unmet (pending) | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Z1: every 1.8 V device of the extracted core within its rating (gate-source, gate-drain, drain-source, gate-bulk) from the supplies' rise through enable and start-up | iload=0.0001 | 1.698 (slow_cold) | 1.909 | 2.067 (fast_hot) | V | <= 1.95 | unmet (pending) | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| Z1: every 1.8 V device of the extracted core within its rating (gate-source, gate-drain, drain-source, gate-bulk) from the supplies' rise through enable and start-up | iload=0.005 | 1.699 (slow_cold) | 1.91 | 2.068 (fast_hot) | V | <= 1.95 | unmet (pending) | core extracted (C); pass, divider, shifters schematic; sequencer of kit cells |
| X6: the short's run starts regulating (vout at its operating point) |  | 1.793 (slow_cold) | 1.797 | 1.806 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the dip runs start regulating (vout at their operating point) | event=0 | 1.793 (slow_cold) | 1.797 | 1.806 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the dip runs start regulating (vout at their operating point) | event=1 | 1.793 (slow_cold) | 1.797 | 1.806 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: vout back in its window after a 2 us short or a 100 us sag, boost_en held high | event=0 | 1.792 (slow_cold) | 1.794 | 1.803 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: vout back in its window after a 2 us short or a 100 us sag, boost_en held high | event=1 | 1.796 (slow_cold) | 1.797 | 1.802 (fast_hot) | V | >= 1.746, <= 1.854 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the boost's gates within 10 mV of their replicas after the event (the net pull into vg stays well under the EA's 8 uA) | event=0 | 0.08058 (tt) | 0.08058 | 2.383 (fast_hot) | mV | <= 10 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the boost's gates within 10 mV of their replicas after the event (the net pull into vg stays well under the EA's 8 uA) | event=1 | 0.892 (tt) | 0.892 | 1.942 (fast_hot) | mV | <= 10 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the displacement guard has let the gates go again (its reset line under a tenth of vin) | event=0 | 1.993e-09 (slow_cold) | 9.272e-09 | 2.468e-05 (fast_hot) |  | <= 0.1 | met | core extracted (C); pass, divider, shifters schematic |
| X1: the displacement guard has let the gates go again (its reset line under a tenth of vin) | event=1 | 1.992e-09 (slow_cold) | 9.27e-09 | 2.468e-05 (fast_hot) |  | <= 0.1 | met | core extracted (C); pass, divider, shifters schematic |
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

The datasheet runs and the curves below were made by `make datasheet` on commit 6dbb881,
after its CI run (nepra_ovr, off while the boost runs, is in the macro of every run).

<!-- generated:runs -->
Generated by scripts/datasheet.tcl from the runs of `make datasheet`
(scripts/datasheet.toml, outside CI), each row with its command; do not edit by hand.
The spec/ folder of each run holds its deck and log.

| Parameter | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Line regulation, vin 2.2 to 3.6 V, 5 mA | -0.06477 (slow_cold) | 0.128 | 5.031 (fast_hot) | mV/V | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Line regulation, vin 2.2 to 3.6 V, 0.1 mA | -0.09624 (slow_cold) | 0.07818 | 1.069 (fast_hot) | mV/V | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Load regulation, 0.1 to 5 mA, corner's vin | 0.4529 (slow_cold) | 0.7561 | 3.086 (fast_hot) | mV/mA | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Dropout at 5 mA: vin - vout where vout is 18 mV below its value at vin 3.0 V | 87.5 (slow_cold) | 98.68 | 251.9 (fast_hot) | mV | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output noise, 10 Hz to 100 kHz, 5 mA (vref behind 10 kOhm) | 32.66 (slow_cold) | 38.98 | 84.18 (fast_hot) | uV rms | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output noise density at 1 kHz, 5 mA | 302.2 (slow_cold) | 359.4 | 1090 (fast_hot) | nV/rtHz | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output noise density at 10 kHz, 5 mA | 116.1 (slow_cold) | 137.9 | 278.4 (fast_hot) | nV/rtHz | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| of which the circuit's poly resistors | 4.268 (slow_cold) | 4.427 | 5.452 (fast_hot) | uV rms | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| of which the bench's 10 kOhm source resistors | 1.4 (slow_cold) | 1.502 | 1.91 (fast_hot) | uV rms | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| negative shares (the kit's fully-on switches), magnitude | 0.0005313 (slow_cold) | 0.1725 | 0.1725 (tt) | uV rms | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 10 kHz, 5 mA | 0.3262 (slow_cold) | 0.347 | 1.174 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 100 kHz, 5 mA | 3.181 (slow_cold) | 3.345 | 4.146 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 1 MHz, 5 mA | 23.89 (slow_cold) | 26.99 | 33.85 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 10 kHz, 0.1 mA | 3.028 (slow_cold) | 3.994 | 8.048 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 100 kHz, 0.1 mA | 29.38 (slow_cold) | 37.86 | 53.16 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Output impedance at 1 MHz, 0.1 mA | 260.3 (slow_cold) | 368.1 | 572.1 (fast_hot) | Ohm | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml reg dropout noise zout --corner tt,slow_cold,fast_hot -j 1 --out build/datasheet/benches` |
| Undershoot with the boost held, 0.5 to 5 mA, 200 ns |  | 509.9 |  | mV | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loadstep --corner tt --at boost=0 -j 1 --out build/datasheet/loadstep_held` |
| Overshoot with the boost held, 5 to 0.5 mA, 200 ns |  | 98.76 |  | mV | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loadstep --corner tt --at boost=0 -j 1 --out build/datasheet/loadstep_held` |
| Loop crossover, boost active, 0.1 mA |  | 2625 |  | kHz | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
| Loop crossover, boost active, 5 mA |  | 17512 |  | kHz | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
| Gain margin, boost active, 0.1 mA |  | 32.6 |  | dB | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
| Gain margin, boost active, 5 mA |  | 13.33 |  | dB | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
| Loop gain at 10 Hz, boost active, 5 mA |  | 78.5 |  | dB | core extracted (C); pass, divider, shifters schematic | `signoff sim scripts/datasheet.toml loop --corner tt --at iload=1e-4,5e-3 -j 1 --out build/datasheet/loop` |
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
| dip high (vout below about 1.31 V, deep-dip comparator in nepra_pgcmp) | at once (asynchronous) | boost_en, pg and the pgc synchroniser low; after the dip boost_en returns on the third edge after pgc rises, pg on the fourth (a short of any length, design review X6) |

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

As signoff/pending lists them at this commit; the figures are the CI run of 6dbb881's (the
whole `signoff run signoff/nepra.toml` on a clean clone, extracted core) unless said.

- **Load step at 125 C, vin 2.2 V** (undershoot_hot_low): 262.28 mV at ss and 252.09 mV at
  ff against 250 mV, failing. Cz of 20 units met it at ss (249.76 mV) but left the phase
  margin at ff, 125 C, 0.1 mA at 44.90 deg, so Cz stays at 22 units. Records:
  doc/attempts/undershoot_hot_low.md.
- **Enable to power-good at ss, -40 C, vin 2.2 V, 5 mA** (startup_time): 25.50 us against
  25 us, failing. vg sits at the error amplifier's output floor there, where the pass gives
  only about 13 uA over the load. Records: doc/attempts/startup_time.md.
- **Settling of vout at fast_hot** (dc_settled, dc_settled_mismatch): vout still moves
  0.733 mV over the dc run's last 50 us at 5 mA, vin 3.6 V, and up to 0.887 mV over the
  mismatch samples, against 0.2 mV, failing: the pseudo-resistors' bias settles in
  milliseconds (review W7).
- **Model at fast_hot** (model_agreement, model_op, model_undershoot): the model bench gives
  no value at fast_hot, so the model's agreement with the transistors is not shown there.
  The boost's gate clamps hold the p gate within 16 mV of its rest for a rising vout, and
  the fit has no form for a clamped side yet. The planted fault cc_tenth is not judged
  while its row has no value there.
- **Thin-oxide stress** (z1_lv_stress): 2.068 V at fast_hot against 1.95 V, failing
  (1.910 V at tt and 1.699 V at slow_cold, met): inner nodes of the power-good pull-up rise
  0.12 V over vddl when pgc rises beside them. On a short of vout (x6_vxgp_short), the
  boost's pull-down sees 1.992 V at slow_cold against 1.95 V, failing, not analysed.
  Records: doc/attempts/z1_lv_stress.md.
- **Stretch rows**: undershoot up to 232.6 mV (fast_hot) against 150 mV; PSRR at 1 MHz is
  met, 22.2-28.5 dB against 20 dB. They gate nothing.
- **Crossings** (`make crossings`, doc/crossings.md): not rerun on this design. Their
  figures are the previous design's: undershoot 263-265 mV at 125 C with vin 2.2 V, PSRR
  under 25 dB there, vg over-tracking, phase margin 38.4 deg at ss, -40 C, vin 3.6 V and
  44.9 deg at ff with res/cap high, and the boost's DC balance with low-resistance poly.
- **Review findings not fixed** (doc/design_review.rst): W6, the precharge switches' charge
  at release (0.5 mV on the gates, extracted); W7, the pseudo-resistors' gate bias takes ms
  to settle after enable (a preset was tried and not merged: it needed a core over its area
  budget); Y2, vout sinks about 36 uA with en low when backdriven to 2.0 V (not analysed);
  Y3 and Y4, no rows yet on the displacement guard's flags over mismatch and its timer's
  drop per burst.
- **Release ring**: the over-voltage pull-up and the pass ring at ~11 ns for the last
  ~50 ns of an overload's release edge (vout 1.73-1.84 V at tt); the peak row is met.
