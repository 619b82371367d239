# NEPRA

NEPRA is a capacitor-less 1.8 V linear regulator (LDO) hard macro on SKY130 for an
industrial wireless sensor-node chip: 2.2-3.6 V in, -40 to 125 C, 0.1-5 mA out, with
only 100 pF on chip. It feeds a 27 MHz FSK transmitter, its antenna driver and a
switched-capacitor ADC. Its headline figure is load-step undershoot: at most 250 mV
for a 0.5 to 5 mA step with 200 ns edges, won by an AC-coupled class-AB boost path
that moves the pass gate from 8 uA of quiescent current a side (its measured curve at
tt: -57 uA into vg for its gate 0.3 V down, +149 uA for 0.27 V up; model bench).

It is hand-written SPICE on the kit's devices (5 V devices on the input rail, native
NMOS input pairs, res_high_po and cap_mim_m3_1), one block a file under cells/, a
synthesisable SystemVerilog sequencer under rtl/ that make synthesises to
sky130_fd_sc_hd and simulates at transistor level with the rest, and a drawn core
(error amplifier, boost path and power-good comparator in one layout, made by one
Magic script, layout/nepra_core.tcl).

## Block diagram

```
 vin 2.2-3.6 V ──┬──────────────────────┬──────────────────────┬──────────────────────┐
                 │                      │                      │                      │
 ibias 2 uA ──▶ nepra_ea               nepra_boost            nepra_pass             nepra_lvlsh x3
 vref 1.2 V ──▶ folded cascode,        Cc from vout onto      24 PMOS units          vddl -> vin, each
 fb ─────────▶ native pair (8 uA),    two class-AB gates     (960 um / 0.5 um),     with a vddl detector:
                soft start (series     (8 uA a side), pseudo- OFF pull-up,           bias_en, pass_en,
                min-select devices),   resistors set by a     Rz-Cz (3.3 k, 40 pF)   boost_en
                vg preset, bias out    replica current,       from vg to vin,
                                       precharge switch       current limit
                   │ vg                   │ vg                     │
                   └──────────────────────┴──────▶ vg ────────────▶│── vpd ══ vout (pin, 0.1-5 mA)
                                                                   │           │
   nepra_pgcmp ◀── taps ── nepra_fb: res_high_po divider (fb 38/57, pgtap 40/57, ovtap 37/57,
   window: 1.71 V rising,            half-unit hysteresis taps), ~40 uA bleeder,
   20 mV hysteresis, over-voltage    100 pF cap_mim_m3_1 on vout
   at 1.849 V; NMOS into vddl ── pgc ──▶ nepra_seq (vddl, clk 1 MHz) ──▶ pg (pin)
                                          en, rst_n ──▶ bias_en / pass_en / boost_en
   nepra_ovr: pull-up of vg from a native pair, ovtap and vout's fast rise against vref,
   armed only while the pass is on and the boost held (the release of an overload)
   nepra_core (drawn) = nepra_ea + nepra_boost + nepra_pgcmp
```

nepra_ana (cells/nepra_ana.spice) assembles the analog blocks with estimated wire
loads for the nets outside the core; nepra (cells/nepra.spice) adds the sequencer and
its clock receiver. The core (cells/nepra_core.spice) is simulated extracted
(capacitance only) wherever signoff/nepra.toml runs a bench. The specification and the plan
(blocks, ports, budgets, benches) are the project's requirement documents, kept
outside this repository; the locked limits are copied in signoff/nepra.limits.toml.

## Results over the corners

Every figure below comes from one whole `signoff run signoff/nepra.toml` (the final CI
rehearsal, `bash .ci/run` on a clean clone of commit 217d370, exit 0; the commits after it
change documents only) unless its line names another run,
tt / slow_cold / fast_hot. Source: the core (EA, boost, comparator) is its extracted
layout (capacitance only) and the pass, divider and level shifters are their schematics
with estimated wire loads, in every bench but boost_bias and boost_gmin, which read
device currents inside the boost and so run on the core's schematic (a capacitance-only
extraction leaves DC as it is); signoff labels every row "on the schematic" because the
pass, divider and level shifters are not drawn. Nothing here comes from a model. The
per-bench run is `signoff sim signoff/nepra.toml BENCH --corner C`; `make tt` runs every
bench at tt and writes doc/results-tt.md.

| figure | limit | tt / slow_cold / fast_hot | bench |
|---|---|---|---|
| vout, whole circuit with sequencer, 5 mA | 1.746-1.854 V | 1.794 / 1.793 / 1.795 V | system |
| vout over line (2.2, 3.6 V) and load (0.1, 5 mA) | 1.746-1.854 V | 1.794-1.798 / 1.793-1.795 / 1.794-1.817 V | dc |
| vout, mean -/+ 3 sigma of 30 samples, worst point | 1.746-1.854 V | 1.7589-1.8492 V over the three corners, every sample converged (dc bench's enable transient) | dc |
| undershoot, 0.5 -> 5 mA, 200 ns | <= 250 mV (stretch 150) | 171 / 149 / 245 mV | loadstep |
| overshoot, 5 -> 0.5 mA, 200 ns | <= 250 mV | 119 / 86 / 169 mV | loadstep |
| settling to 1% | <= 2 us | 0.46 / 0.60 / 0.42 us | loadstep |
| phase margin, boost active, 0.1 / 5 mA | >= 45 deg | 55.3, 48.0 / 60.5, 49.1 / 47.0, 53.5 deg | loop |
| phase margin, boost held, 0.1 / 5 mA | >= 45 deg (review) | 64.8, 63.5 / 88.8, 47.7 / 51.8, 73.1 deg | loop |
| PSRR at 100 kHz, 5 mA | >= 25 dB | 33.4 / 26.1 / 32.9 dB | psrr |
| PSRR at 100 kHz, 5 mA, vin 2.2 V, 125 C (ss, ff) | >= 25 dB (review) | unmet 24.3 (ss) / 27.9 (ff) dB | psrr |
| PSRR at 1 MHz, 5 mA | >= 20 dB (stretch) | 16.8 / 13.3 / 16.4 dB | psrr |
| enable to power-good, 5 mA | <= 25 us | 14.5 / 21.5 / 12.5 us | system |
| output peak from enable, 0.1 / 5 mA | <= 1.9 V | 1.798, 1.794 / 1.795, 1.793 / 1.812, 1.797 V | system |
| quiescent current, no load | <= 120 uA (tt), 200 uA | 108.4 / 99.7 / 114.5 uA | system |
| shutdown current, 27 C, 3.6 V | <= 1 uA | 0.25 / 0.24 / 0.29 uA | shdn |
| power-good rising trip, mean -/+ 3 sigma of 30 samples | 1.69-1.73 V | 1.701-1.720 / 1.701-1.720 / 1.700-1.719 V | pgcmp |
| power-good hysteresis | 10-30 mV (18-28 review) | 26.2 / 25.1 / 26.3 mV | pgcmp |
| over-voltage release of pgc, boost held | 1.82-1.854 V (review) | 1.832 / 1.832 / 1.830 V | pgov |
| pgc through 1.88 V with the boost running, over vddl | >= 0.9 (review W1) | 1.000 / 1.000 / 1.000 | pgov |
| boost gate shift from its replica at 125 C / 27 C | <= 50 mV / <= 2 mV (review) | 1.75, 0.02 / 1.84, 0.04 / 1.54, 0.01 mV | boost_bias (core schematic) |
| boost's net DC current into vg, -40 / 27 / 125 C, worst | <= 0.75 uA (review) | 0.54 / 0.63 / 0.46 uA | boost_bias (core schematic) |
| gate move with gmin and abstol 1000x lower | <= 1 mV (review) | - / 0.026 mV / - (core's schematic, nepra_ovr left out of the top: with it 400 mV, pending ovr_gmin) | boost_gmin |
| current limit: load with vout still in its window | >= 7 mA (review) | 24.6 / 28.2 / 9.7 mA | ilim |
| 1 Ohm short of vout | <= 60 mA (review) | 33.4 / 46.7 / 16.0 mA | ilim |
| back in 1.746-1.854 V after a 10 us short; pg out of window | <= 25 us; 0 us (review) | 0.61 us, 0 / - / 0.56 us, 0 | short |
| 40 mA overload: pg back / peak after it | <= 25 us / <= 1.9 V (review) | 4.5 us / 1.848 V (tt; 1.818 V at slow_cold, 1.810 V at fast_hot by `signoff sim ... overload --corner C`) | overload |
| core area (DRC clean, LVS matched) | 0.05 mm2 (plan) | 0.0456 mm2 | signoff run signoff/nepra_core.toml |
| undershoot with the extracted core (core_undershoot) | <= 250 mV | 171 / 149 / 245 mV (SIGNOFF PASS) | nepra_core.toml loadstep |
| model against transistors, undershoot | <= 20% | 3.6 / 2.1 / 5.1 % (model 177 / 152 / 233 mV, transistors 171 / 149 / 245 mV) | model (model and extracted core) |
| sequencer bench failures; outputs unknown after reset | 0; 0 | 0; 0 | logic (RTL and gate netlist) |
| routed sequencer: violations; setup / hold slack, slow and fast, 5% derate | 0; >= 0 ns | 0; 996.4 / 0.158 ns | flow |

With the boost held (its gates on their replicas) the same load step falls by over a
volt: the first landing read 1501 / 1131 mV at tt (`signoff sim signoff/nepra.toml
loadstep --corner tt --at boost=0`, not rerun on this design). The rows still open
(above marked unmet) stand in signoff/pending with their figures, causes and attempt
records (doc/attempts/). The crossings (`make crossings`, outside CI, rerun on these
circuits) are recorded in doc/crossings.md, failures included: the load step and PSRR at
125 C with vin 2.2 V, the 5 mA margin at ss, -40 C with vin 3.6 V, and the boost's balance
with low-resistance poly are still open there.

The whole CI (`bash .ci/run` on a clean clone with an empty HOME, 8 cores) of commit d3463e4
(boost bias by a native diode, displacement guard, deep-dip response, the EA's own ib_boost
branch, Rz in p+ diffusion, the core redrawn at 47,577 um2, system, short, ilim and pgcmp
from no supply; signoff noted no operating point by ngspice's transient fallback) took 32.2
minutes (aim 30; one single-thread ngspice run of this project ran beside it for about two
minutes) and ended with exit 0: make test passed, SIGNOFF PASS for nepra_core.toml, SIGNOFF
OPEN for nepra.toml, whose open rows all stand in signoff/pending with their figures:
undershoot_hot_low 262.26 mV, startup_time 25.50 us at slow_cold, dc_settled 0.733 mV at
fast_hot (0.961 mV over the mismatch samples), x6_vxgp_short 1.992 V at slow_cold, the model
bench at fast_hot (no value), and the cc_tenth fault, not judged while the model has no
value there. SIGNOFF OPEN is not a sign-off.
The results table above is from the previous design's rehearsal and was not regenerated.

## Commands

On a fresh machine of the project's kind (the kit under PDK_ROOT, the OpenROAD flow
under FLOW_HOME, ngspice, Yosys, Verilator, Icarus, OpenROAD, Magic, Netgen, KLayout and
signoff on the path):

    make tt        # builds the sequencer netlist, runs the whole circuit and every bench at tt, writes doc/results-tt.md
    make datasheet # the datasheet's benches and curves (outside CI), fills doc/datasheet.md's tables
    bash .ci/run   # what CI runs: installs what it uses, make check (the layout, make test, signoff run on each configuration, signoff/pending)

`make test` alone runs the project's own tests: the measurement code and the flow's
and logic bench's report reading (`tclsh tests/run.tcl`), the sequencer test in Icarus
on the RTL and on the gate netlist, the reset test on both, the sequencer netlist
at transistor level and the model's parameter-file checks (`make test-model`).

## The model

model/nepra.sv (module nepra_model) is NEPRA's real-number SystemVerilog view for the
chip's simulations, written as its equations and advanced one fixed 1 ns step on each
rising edge of its `step` input: the output node's charge balance (Cout dvout/dt =
i_pass - iload - vout/Rdiv), the pass current as a table of vsg and vsd with the
current-limit clamp onto vg, the EA's measured current into vg against fb - vref with its
output resistance, the vg node's capacitance with Cgd from vout and the Rz-Cz branch to
vin, the boost's measured current into vg against the gate swing that Cc couples from
vout (decaying through the pseudo-resistors, held at zero while boost_en is low), the
soft-start ramp, the pass pull-up and vg preset, and the power-good window (1.71 V
rising, 20 mV hysteresis, 1.849 / 1.833 V over-voltage) giving pgc. It starts from
design values (the cells' sizes and hand analysis); the plusarg `+nepra_params=PATH`
names a file of "name value" lines that overrides them, and an unknown name or an
unparsed line stops it. `make model` builds its load-step bench
(model/nepra_step_tb.sv) with Verilator into build/model/nepra_step. The bench `model`
in signoff/nepra.toml (scripts/model_bench.tcl, decks in benches/model/, fits in
benches/meas/model.tcl) simulates the extracted core, the pass, the divider and the
load at each corner to take the parameters (the pass's current table and clamp, the EA's
curve and ro, the boost's curve against gate swing, Cc's coupling ratio and its decay,
the capacitances on vg and vout, Rz and Cz, the preset's vg), writes the parameter file
in its run folder, builds and runs the model there, runs the same 0.5 -> 5 -> 0.5 mA
step on the transistors, and prints undershoot_model_mv, undershoot_tran_mv and
undershoot_err_pct (row model_agreement, at most 20%; the row model_undershoot holds
the model's own undershoot to 250 mV). Its figures at the three corners are in
doc/design-notes.md (The real-number model).

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it: it runs the
benches at every corner, over mismatch, and judges every row of the specification.
Only a run whose last line is **SIGNOFF PASS** is signed off. Until then every row
not met and every part not built yet stands in signoff/pending with its reason, and
CI prints that list.

## Where things are

- cells/: one block a file (nepra_ea, nepra_pass, nepra_fb, nepra_boost, nepra_pgcmp,
  nepra_lvlsh), the drawn core's schematic (nepra_core: the EA, the boost and the
  comparator), and the levels above (nepra_ana, nepra).
- layout/nepra_core.tcl: the core's layout, one Magic script (`make layout` writes
  build/layout/nepra_core.gds, never committed); layout/png.py draws doc/nepra_core.png
  through KLayout's Python (`make layout-png`).
- rtl/nepra_seq.sv, scripts/synth_seq.tcl, scripts/seq_spice.tcl: the sequencer and
  its netlist generator (build/seq/, not committed).
- The sequencer's views and benches: the RTL (rtl/nepra_seq.sv); its gate netlist
  (`make seq`, Yosys on sky130_fd_sc_hd, tt Liberty), simulated at transistor level in
  the system benches; its routed block (`make flow`: flow/flow.tcl runs the kit's stock
  OpenROAD flow on the RTL at 1 MHz with the slow and fast Liberty corners and a 5%
  derate, build/flow/, and prints route violations and the worst setup and hold slack,
  rows flow_*); and its logic bench (`make logic`: scripts/logic_bench.tcl builds
  benches/logic/logic_tb.sv with the RTL and again with the gate netlist around the
  regulator's real-number model, model/nepra.sv, in Verilator, and runs tests/seq_tb.sv
  and the reset test tests/seq_reset_tb.sv in Icarus on the RTL and on the netlist with
  the kit's cell models, rows logic_bench and logic_reset). The gate-level run in
  Verilator takes each cell's function from its Liberty (through Yosys), because
  Verilator races the kit's Verilog flop primitives; Icarus runs the kit's Verilog.
  In the whole CI run: failures 0 and reset_unknown_outputs 0 (the RTL and the
  netlist, the model at its design values); 0 route violations, setup slack 996.4 ns
  (ss_n40C_1v60) and hold slack 0.158 ns (ff_n40C_1v95), both with the 5% derate.
- benches/: plain ngspice decks, the load (benches/load.spice), the core's schematic
  top for the DC benches that read device currents (benches/ana_sch.spice) and the
  measurement code (benches/meas/).
- signoff/: the configurations (nepra.toml, kind models, every row of the
  specification; nepra_core.toml, kind analog, the drawn core), the locked limits, the
  pending list. scripts/crossings.toml adds the passive-against-transistor corners for
  `make crossings` (outside CI).
- model/: the real-number model (nepra.sv) and its load-step bench (nepra_step_tb.sv);
  benches/model/ and scripts/model_bench.tcl: the model bench.
- tests/: the measurement tests, the sequencer's RTL test and netlist check,
  tests/faults/ (planted faults, applied to a copy by signoff).
- doc/: datasheet.md (the reference manual: pins, conditions, every figure with its
  source and run, curves, sequencer, layout, what is open; its tables filled by
  scripts/datasheet.tcl), design-notes.md (design failures, cause and fix),
  design_review.rst (the review table), crossings.md and crossings-table.md (the
  crossings), results-tt.md (written by make tt, not committed), the curves
  (loadstep, loop, psrr, startup, zout, noise .png, made by make datasheet) and
  nepra_core.png (the core's layout).
- scripts/datasheet.toml: signoff/nepra.toml with the datasheet's own benches
  (benches/reg, dropout, noise, zout), outside CI; scripts/plot/*.gp and
  scripts/plotdata.tcl draw the curves.
