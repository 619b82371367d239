# NEPRA

NEPRA is a capacitor-less 1.8 V linear regulator (LDO) hard macro on SKY130 for an
industrial wireless sensor-node chip: 2.2-3.6 V in, -40 to 125 C, 0.1-5 mA out, with
only 100 pF on chip. It feeds a 27 MHz FSK transmitter, its antenna driver and a
switched-capacitor ADC. Its headline figure is load-step undershoot: at most 250 mV
for a 0.5 to 5 mA step with 200 ns edges, won by an AC-coupled class-AB boost path
that moves the pass gate with ~100 uA bursts from 2 uA of quiescent current a side.

It is hand-written SPICE on the kit's devices (5 V devices on the input rail, native
NMOS input pairs, res_high_po and cap_mim_m3_1), one block a file under cells/, and a
synthesisable SystemVerilog sequencer under rtl/ that make synthesises to
sky130_fd_sc_hd and simulates at transistor level with the rest.

## Block diagram

```
 vin 2.2-3.6 V ──┬─────────────────────┬──────────────────────┬──────────────────────┐
                 │                     │                      │                      │
 ibias 2 uA ──▶ nepra_ea              nepra_boost            nepra_pass             nepra_lvlsh x3
 vref 1.2 V ──▶ folded cascode,       Cc from vout onto      16 PMOS units          vddl -> vin, each
 fb ─────────▶ native pair,          two class-AB gates,     (640 um / 0.5 um),     with a vddl detector:
                soft start (series    pseudo-R bias from      OFF pull-up,           bias_en, pass_en,
                min-select devices),  replicas, precharge     Rz-Cz (5 k, 31 pF)     boost_en
                vg preset, bias out   switch                  from vg to vin
                   │ vg                  │ vg                     │
                   └─────────────────────┴──────▶ vg ────────────▶│── vpd ══ vout (pin, 0.1-5 mA)
                                                                  │           │
   nepra_pgcmp ◀── pgtap ── nepra_fb: 57 res_high_po units (fb 2/3, pgtap 40/57)
   native pair, 20 mV hysteresis,          + 100 pF cap_mim_m3_1 on vout
   good = high, NMOS into vddl ── pgc ──▶ nepra_seq (vddl, clk 1 MHz) ──▶ pg (pin)
                                          en, rst_n ──▶ bias_en / pass_en / boost_en
```

nepra_ana (cells/nepra_ana.spice) assembles the analog blocks with estimated wire
loads; nepra (cells/nepra.spice) adds the sequencer. The specification and the plan
(blocks, ports, budgets, benches) are the project's requirement documents, kept
outside this repository; the locked limits are copied in signoff/nepra.limits.toml.

## Results at the typical corner

Every figure below comes from the schematic (hand-written SPICE with estimated wire
loads), simulated by signoff at the typical corner (tt, vin 3.0 V, 27 C, vddl
1.8 V), each from the run named beside it (`signoff sim signoff/nepra.toml BENCH
--corner tt`; `make tt` runs them all and writes doc/results-tt.md). Nothing here is
extracted or from a model yet; the slow and fast corners stand in signoff/pending.

| figure | limit | result (schematic, tt) | run (BENCH) |
|---|---|---|---|
| vout, whole circuit with sequencer, 5 mA | 1.746-1.854 V | 1.793 V | system |
| vout over line (2.2, 3.6 V) and load (0.1, 5 mA) | 1.746-1.854 V | 1.793-1.797 V | dc |
| vout, mean -/+ 3 sigma of 30 mismatch samples, worst of line and load | 1.746-1.854 V | 1.769 / 1.816 V | dc |
| undershoot, 0.5 -> 5 mA, 200 ns | <= 250 mV (stretch 150) | 227 mV | loadstep |
| overshoot, 5 -> 0.5 mA, 200 ns | <= 250 mV | 229 mV | loadstep |
| settling to 1% | <= 2 us | 0.63 us | loadstep |
| undershoot / overshoot with the boost held | (no limit: the technique's proof) | 1501 / 1131 mV | loadstep --at boost=0 |
| phase margin, boost active, 0.1 / 5 mA | >= 45 deg | 52.0 / 51.5 deg | loop |
| phase margin, boost held, 0.1 / 5 mA | >= 45 deg (review) | 55.0 / 71.7 deg | loop |
| PSRR at 100 kHz, 5 mA | >= 25 dB | 37.7 dB | psrr |
| PSRR at 1 MHz, 5 mA | >= 20 dB (stretch) | 21.1 dB | psrr |
| enable to power-good, 5 mA | <= 25 us | 16.5 us | system |
| output peak from enable, 0.1 / 5 mA | <= 1.9 V | 1.804 / 1.793 V | system |
| quiescent current, no load | <= 120 uA | 39.8 uA | system |
| shutdown current, 27 C, 3.6 V | <= 1 uA | 0.25 uA | shdn |
| power-good rising trip (nominal; mean -/+ 3 sigma of 30 samples) | 1.69-1.73 V | 1.710 V (1.698 / 1.721 V) | pgcmp |
| power-good hysteresis | 10-30 mV | 21.7 mV | pgcmp |
| boost gate shift from its replica, 27 / 125 C | <= 2 mV (review) / <= 50 mV | 1.2 / 3.8 mV | boost_bias |
| boost's net DC current into vg, 27 / 125 C | <= 0.75 uA (review) | 0.22 / 0.27 uA | boost_bias |

At the slow and fast corners (`signoff run signoff/nepra.toml`, schematic) the whole
circuit regulates at 1.794-1.813 V with power-good in 11.5-15.5 us and a quiescent
current of 36-43 uA; the rows still missed there (the load step at fast_hot, the light-
load phase margin at fast_hot, the slow_cold mismatch and AC runs) are listed with their
figures and causes in signoff/pending.

## Two commands

On a fresh machine of the project's kind (the kit under PDK_ROOT, ngspice, Yosys,
Icarus and signoff on the path):

    make tt        # builds the sequencer netlist, runs the whole circuit and every bench at tt, writes doc/results-tt.md
    bash .ci/run   # what CI runs: installs what it uses, make check (make test, signoff run on each configuration, signoff/pending)

`make test` alone runs the project's own tests: the measurement code
(`tclsh tests/run.tcl`), the sequencer RTL test in Icarus and the sequencer netlist at
transistor level.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it: it runs the
benches at every corner, over mismatch, and judges every row of the specification.
Only a run whose last line is **SIGNOFF PASS** is signed off. Until then every row
not met and every part not built yet stands in signoff/pending with its reason, and
CI prints that list.

## Where things are

- cells/: one block a file (nepra_ea, nepra_pass, nepra_fb, nepra_boost, nepra_pgcmp,
  nepra_lvlsh), and the levels above (nepra_ana, nepra).
- rtl/nepra_seq.sv, scripts/synth_seq.tcl, scripts/seq_spice.tcl: the sequencer and
  its netlist generator (build/seq/, not committed).
- benches/: plain ngspice decks, the load (benches/load.spice) and the measurement
  code (benches/meas/).
- signoff/: the configuration, the locked limits, the pending list.
- docs/design-notes.md (design failures, cause and fix), docs/review.md (the review
  table), doc/design_review.rst (the second review's cases).
