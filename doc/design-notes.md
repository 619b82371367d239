# NEPRA design notes

Each design failure met on the way, with its cause and fix. Figures are from the
schematic (hand-written SPICE, estimated wire loads) at the typical corner (tt, vin
3.0 V, 27 C, vddl 1.8 V) unless a note says otherwise; each names the run that made it.
Scratch runs (outside signoff, ideal stand-ins for the blocks not under study) are
marked as such.

## The boost path, active and held

The technique, shown on the loadstep bench at tt (0.5 -> 5 -> 0.5 mA, 200 ns edges):

| boost | undershoot | overshoot | settling (rise, fall) | run |
|---|---|---|---|---|
| active (boost_en high) | 227.2 mV | 228.9 mV | 0.63 us, 0.61 us | `signoff sim signoff/nepra.toml loadstep --corner tt` |
| held (boost_en low, gates shorted to their replicas) | 1501 mV | 1131 mV | 1.68 us, 1.51 us | `signoff sim signoff/nepra.toml loadstep --corner tt --at boost=0` |

With the boost held the DC loop alone lets vout fall by 1.5 V: the EA's few uA cannot
move the pass gate the ~0.3 V that 4.5 mA more needs within the 200 ns edge. The
AC-coupled class-AB stage moves it with bursts of ~100 uA from 2 uA of quiescent
current a side, and the undershoot and overshoot meet 250 mV. The stretch goal
(150 mV undershoot) is missed (227 mV): the loop's crossover at 5 mA (~11 MHz) sits
near the pole of Rz with the pass gate, so Rz and the boost's gain cannot rise
without losing phase margin (see the phase-margin note below); the DC balance fix at
125 C (below) cost 12 mV of it.

## Failures and fixes

**Kit subcircuits ignore `mult`.** The first pass array and the 100 pF output MIM were
written with `mult=`; in the kit's subcircuits `mult` only scales the mismatch term, so
the array simulated as one 40 um unit and the output capacitor as 1.8 pF. Found when
vout read -1 V in a scratch AC run. Fix: separate instances for the pass units (each
its own mismatch draw), `m=` for the MIM arrays where matching does not matter.

**The pseudo-resistor was too weak to hold its gate (131 mV shift at 27 C).** First
cut: pfet_01v8 W 0.42 / L 0.5, whose zero-bias current is ~4 fA at 27 C (measured in a
scratch DC run, Vds 50 mV). Against the femtoamps that gmin and the switch junction
put on the gate node the NMOS-side gate sat 131 mV under its replica. Fix: L 0.25,
which measures 0.23 pA at 27 C (~100 GOhm) and 0.19 nA at 125 C, >= 10x a few pA of
junction leakage; the gate now sits 1.2 mV from its replica at 27 C (boost_bias,
`signoff sim signoff/nepra.toml boost_bias --corner tt`; design review R9 asks
<= 2 mV).

**Phase margin 43 deg at 5 mA with the boost active.** With Rz 10 kOhm and 1 uA a side
in the boost the 5 mA crossover sat at 16 MHz, past the pole of Rz with the pass gate
(~2.5 pF with Miller). Scratch sweeps (ideal transconductor for the EA and boost, real
pass and output) showed that this pole, not the Rz-Cz zero, limits the heavy-load
margin. Fix: Rz 5 kOhm and 2 uA a side in the boost (the same current per volt of
gate swing times Rz, so the same burst on vg, with the pole twice as high). A larger
Cz (45 pF) was tried for the light-load margin: +8 deg at 0.1 mA but +30 mV of
undershoot, so Cz stayed at 31 pF.

**PSRR 9.5 dB at 100 kHz: the boost read vout against vin.** The first pull-down
side was a PMOS common-source device with its source on vin and its gate coupled to
vout, so it sensed vout - vin, and the loop held vout at ~40% of any vin ripple
(psrr bench, scratch run with a stand-in level shifter). Fix: both sides now sense
vout against vss; the PMOS's source is a rail vx from a native follower whose gate
sits on a vss-referenced bias stack. PSRR at 100 kHz is 37.7 dB with the final boost
(`signoff sim signoff/nepra.toml psrr --corner tt`).

**A common-gate pull-down cannot be AC-coupled at its source.** Tried on the way to
the fix above: a common-gate NMOS with its source coupled to vout. Its source carries
the device's whole current, which a gigaohm pseudo-resistor cannot bias (the node sat
560 mV off), and with a current sink instead the node is 1/gm low, so Cc only
differentiates (~1 uA per V/us). Dropped.

**The pull-down rail was starved.** The follower's gate stack first took no current
(the EA's current entered below it), then, with a 250 kOhm stack resistor, vx sat at
1.1 V, under the ~1.15 V that the 5 V PMOS replica needs at 2 uA, so the pull-down ran
at 1.3 uA and the undershoot was 790 mV. Fix: the port ib_boost is the top of the
stack, 375 kOhm (~0.75 V) over the replica diode, vx ~1.3 V.

**The pull-down mirror took the rail's headroom.** With a 5 V NMOS mirror diode the
mirror node rose to ~1 V during a burst, leaving the pull-down PMOS 0.24 V: undershoot
303 mV. Fix: a native NMOS mirror (~0.3 V at the burst), W 16 / L 2 for output
resistance on vg (L 1 cost 8 dB of loop gain and -0.6 uA of imbalance into vg), each
half on a 5 V switch gated by the bias, because a native conducts at Vgs = 0 (74 nA at
27 C, 2.1 uA at 125 C, scratch DC run) and would otherwise pull on vg with the bias
off. Also the pull-down PMOS went to W 32 / L 0.5 and the follower to W 80: undershoot
214 mV.

**Settling read 10 us: the measurement judged the rise up to the fall's 10% point.**
On a 200 ns edge the 10% point is 20 ns in, and vout had already moved more than the
1% band by then, so the rise never read as settled. Fix in benches/meas/meas.tcl: an
edge starts where the load first moves 1% of its swing; a test with a 200 mV
overshoot keeps it (tests/meas.test.tcl, loadstep_next_edge_starts_at_one_percent).

**Zero load is outside the regulated range.** At iload = 0 (the quiescent-current
row) vout settles at 1.816 V and peaks at 1.885 V after enable (system bench, tt,
iload 0, final boost; the first cut read 1.830 and 1.904 V): with only the divider's
5 uA the pass sits deep in weak inversion and the residual currents into vg are not
fully cancelled. The specification's load range is 0.1-5 mA, where vout is
1.793-1.795 V; no row is set at zero load but the quiescent current, which is met
(39.8 uA).

**Model bin: pfet_01v8 at L 20 has none at ss, -40 C.** The comparator's ~50 nA
vddl pull-up was ten pfet_01v8 0.42/20 in series; at ss, -40 C BSIM4 stops on a
negative Pclm for that size, and the whole slow_cold dc run read nonsense. Found by
sweeping every size used in cells/ through a one-device deck at ss, -40 C. Fix:
thirteen 0.42/15 in series (about the same total length), valid at all three corners.

**At -40 C the boost gates' DC is not defined by .op.** At ss, -40 C the
pseudo-resistors' zero-bias current is ~0.07 fA (scratch DC runs; ~0.6 fA at L 0.15),
under the ~1 fA that gmin (1e-15 S) puts on each node; with gmin at 1e-18 some other
femtoamp took over. The .op then left the gates ~0.5 V off their replicas, mbp sinking
7 uA from vg, and the dc bench at slow_cold read vout = vin. In silicon the precharge
sets the gates and junction leakage at -40 C is far too small to move them. Fix in the
benches, not the design: dc takes its operating point with boost_en low (the gates on
their replicas, as the precharge leaves them; the leakage shift is measured apart by
boost_bias at 27 and 125 C), loadstep starts precharged and releases boost_en at 1 us
as the sequencer does, and the R8 row runs at 27 and 125 C. The AC benches (loop,
psrr) with the boost active cannot be set up this way in ngspice, so their slow_cold
points stand in signoff/pending with this reason.

**The boost put 1.2-1.5 uA into vg at 125 C (R8 budgets 0.75 uA).** boost_bias at tt,
ff and ss at 125 C: the pull-down's PMOS at L 0.5 carried 35-40% more than its replica
(its drain ~0.5 V further from vx), and the native output mirror 24-46% more than its
diode, which sat at 0.08 V, near triode, while its twin saw vg. vout sat 30-50 mV high
at fast_hot (1.853 V at 0.1 mA, vin 3.6 V, against the 1.854 V limit). Fix: the
pull-down PMOS and its replica at W 64 / L 1, a cascoded native mirror (small native
cascodes keep the output device's drain at the diode's), and 2 pF of Cc on the larger
gate. Net DC into vg now 0.27 uA at tt, 125 C and 0.22 uA at 27 C (boost_bias,
`signoff sim signoff/nepra.toml boost_bias --corner tt`); the cost is 12 mV of
undershoot at tt (214 -> 227 mV) and 2 deg of phase margin.

**The power-good ramp read the comparator's delay as hysteresis.** At 2 mV/us the
pgcmp bench read 27.8 mV of hysteresis at tt and 34.2 mV at fast_hot (limit 30): the
comparator responds in 0.2-0.8 us, which moves each trip by up to ~1.6 mV in the
direction of the ramp. Fix: the ramp runs at 0.5 mV/us through the trip windows and
fast elsewhere; tt reads 21.7 mV (`signoff sim signoff/nepra.toml pgcmp --corner tt
--samples 0`).

**The 20 mA overload is not an overload at tt, and its release overshoots.** The
R4 run (overload bench) asks for 20 mA for 20 us, then 0.5 mA. At tt the 640 um pass
carries 20 mA with vout regulated, so pg never drops and the first measurement, which
waited for pg to rise again, failed. The measurement now reads the time until pg is
high for the rest of the record (0 when it never dropped; a test covers both). The
release is a 19.5 mA step down, four times the specification's step, and vout peaks
at 2.27 V (first cut of the boost; `signoff sim signoff/nepra.toml overload --corner
tt`), above the review's 1.9 V: listed in signoff/pending.

**Power-good comparator (first cut).** Each found by the comparator's own scratch
benches:
- A cross-coupled positive-feedback load had to swing ~0.9 V on a high-impedance node
  before it regenerated, adding 6.7 mV of trip at 1 mV/us. Fix: a mirror load whose
  ratio is switched for the hysteresis (1 : 1.4 while good).
- A 50 um second-stage PMOS on the high-gain node lagged the trip by ~4 mV at 1 mV/us.
  Fix: 10 um, behind a cascode with its gate at vss.
- A 1/8 uA output sink made the rising response 1.0-1.3 us. Fix: 0.5 uA.
- With the bias on and vin between 0.7 and 1.8 V, the first stage had no headroom and
  the output read good. Fix: a headroom check (a replica of the pair's tail from vref
  against a sink) forces not-good below vin ~2 V.
- Presetting the high-gain node at enable gave either a false-good pulse or a 68 uA
  path through the pair while disabled. Fix: the pair's drains and tail are preset to
  vin, the headroom check held low, and a 0.8 pF hold-off on enable.

**Level shifter (first cut).** On a fast vin ramp the detector stack could not charge
its node in time and the latch woke with y high (1.8 V). Fix: a MIM from vin to the
detector node, the latch's PMOS unequal (pl1 twice pl2), and a MIM from qb to vin, so
the latch powers up with y = 0.

**Sequencer netlist.** (1) Yosys left cell outputs undriven until the Liberty was read
as black boxes (`read_liberty -lib`), and abc had picked isolation cells
(lpflow_isobufsrc), now excluded. (2) In the transistor-level check boost_en and pg came
one edge late: the kit's cell netlists give internal nodes no junction areas, one such
node rang to 2.0 V under trapezoidal integration with 2 ns steps and flipped a master
latch by charge sharing. With gear integration and 0.5 ns steps the capture is right;
the system-level benches use both. (3) ngspice's control language read `<` as a
redirection in the check's verdict; it uses `lt`.

**Measurement code.** A current-source load's `@i[current]` is not saved unless asked
for, and ngspice then writes a constant column without a warning; the benches read the
load current through a 0 V source instead, and the load-step measurement fails on a
load with no step.

**Two slow_cold mismatch samples of the dc bench do not converge (open).** In the whole
signoff run, samples 20 and 22 at slow_cold, vin 2.2 V, 5 mA read 1.07 and 1.03 V. Their
logs show gmin and source stepping failing and ngspice's transient-op fallback taking
over; in that state the boost's pull-up gate sits 47 mV above its replica although its
precharge switch is on, the boost puts a net 6 uA into vg, and the EA's sink cannot pull
vg low enough. Neither convergence options (itl1, gminsteps, srcsteps, gear) nor a
.nodeset on vout changed it. The system bench, which enables the macro from shutdown
through the sequencer, regulates at slow_cold (1.794 V). Not fixed yet: the dc figure
should come from a short enable transient instead of a bare .op (signoff/pending).
