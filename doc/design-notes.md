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

**At -40 C the boost gates' DC is not defined by .op (first landing; the set-current
pseudo-resistors of the second round removed the cause, and every bench now runs with
the boost active).** At ss, -40 C the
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
latch by charge sharing. With gear integration and 0.5 ns steps the capture read right
there, but not in the whole macro: superseded by the chgtol note of the second round. (3) ngspice's control language read `<` as a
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

## Second round: the corners with the boost active

Each failure of the review of the first landing (V0-V6 in the review table) and those
met while mending them, with cause and fix. Figures are from the schematic, each from the
run named with it (`signoff sim signoff/nepra.toml BENCH --corner C`); scratch runs are
marked as such.

**The sequencer's flip-flops raced through on coarse steps (V0, and the edge counts of
V7).** The system bench stepped at 0.5 ns at most over 40 us and took 12.5 minutes for
its three loads alone; with a 5 or 20 ns step limit the same deck read pass_en one or
two edges early and boost_en on a falling clock edge, and even at 0.5 ns the whole
macro once read pass_en seven edges after bias_en where the RTL gives three. Cause: the
kit's cell netlists give internal nodes no junction areas, so a flip-flop's storage
nodes hold charges of ~1 fC, under ngspice's default chgtol (1e-14 C); the truncation
error control then ignores them and a master and slave latch can both be open within
one step. A clock receiver alone (kit clkbuf_2, the pin's 5 ns edges are beyond the
flops' 1.5 ns max transition) did not cure it (scratch run of the netlist check, 5 ns
steps). Fix: the sequencer decks run with chgtol 1e-16 and trtol 1 at a 20 ns step
limit; the netlist check (make test-seq-spice) then reads bias_en 3.5, pass_en 6.5,
boost_en 14.5 and pg 15.5 us as the RTL, and the system bench at tt takes about 4
minutes for its three loads under load (`signoff sim signoff/nepra.toml system
--corner tt`), t_pg 12.5-15.5 us with pg on edge 4 and boost_en on edge 3 after pgc.
The clock receiver stays, for the max transition.

**The boost was too weak at 125 C (V1).** 295 / 308 mV at fast_hot. Fix: the class-AB
stage at 8 uA a side, four unit devices against a one-unit replica on each side
(separate instances, each its own mismatch draw); the pull-down is a thin-oxide lvt
PMOS at L 2 (the 5 V PMOS left its replica node at 0.17-0.35 V when cold, too low for
any pseudo-resistor gate), the pull-up NMOS has a cascode so its drain sits near its
replica's, the follower rail three W 80 natives. The first try at L 0.5 carried 35%
over its replica at 125 C (DIBL): 2.8 uA into vg, vout 1.888 V at fast_hot.

**The pseudo-resistors' resistance was left to the devices' zero-bias current (V2).**
Fix: each is an nfet_01v8 and a pfet_01v8 in series whose gates come from diode
replicas carrying a set current, so the resistance is about 2 UT / iset and .op places
the gates at every corner. iset is a floor of ~3-13 pA divided down from the 2 uA bias
by stacked minimum units (long-L mirrors drifted 15x with temperature, scratch run)
plus the leakage of an off W 48 NMOS junction, ~200x the gate node's own, so it rises
with the leakage it must hold (~0.55 nA at 125 C). Resistance reached (scratch .op runs
with a 2 pA test current): tt 8.6 GOhm at 27 C, 0.13 GOhm at 125 C; ss 20.5 / 0.14, and
12 GOhm at -40 C; ff 3.5 / 0.10. Only ss reaches tens of GOhm at 27 C: the floor's
stacked units give 6-13 pA at tt and ff. At 125 C the resistance is a tenth of the plan's
1 GOhm, which is what holds the shift under 2 mV with the nodes' own leakage there. With
gmin and abstol 1000x lower the gates move 0.03 mV (boost_gmin, slow_cold). A clamp holds
the thin-oxide pull-down's gate above ~0 V when vout is shorted.

**PSRR 18 dB at ss, 125 C, vin 2.2 V (V3).** The 640 um pass was in triode at vsd
0.4 V (gds/gm ~0.39), so vg had to move past vin. 30 units gave 25.5 dB but with the
8 uA boost left 37-44 deg of phase margin at 5 mA (loop at the three corners): the pole
of Rz with the wider gate falls into the ~20 MHz crossover. Scratch grids of unit
count, Rz and Cz (loop at 5 mA and loadstep at fast_hot, the circuit as merged):

| units, Rz, Cz | PM at 5 mA, tt / slow_cold / fast_hot | undershoot at fast_hot |
|---|---|---|
| 30, 4.3 kOhm, 34 pF | 38.1 / 37.0 / 44.5 deg | 193 mV |
| 30, 4.0 kOhm, 40 pF | 40.8 / 39.6 / 47.2 deg | 217 mV |
| 26, 4.0 kOhm, 38 pF | 43.0 / 42.6 / 49.4 deg | 222 mV |
| 24, 4.0 kOhm, 40 pF | 44.5 / 44.6 / 50.9 deg | 234 mV |
| 24, 3.6 kOhm, 40 pF | 47.4 / 47.7 / 53.5 deg | 247 mV |
| 22, 3.6 kOhm, 40 pF | 49.0 / 50.1 / 55.1 deg | 254 mV |

The margin at 5 mA and the undershoot trade one for the other through Rz times the
pass's gain; 24 units, Rz ~3.6 kOhm and Cz 40 pF were kept (PSRR 26.3 dB at ss 125 C,
2.2 V). The pass's nrd was 0.58/W where the kit takes 0.29/W (its rsh models the drift
region): 0.8 dB of PSRR at ss 125 C; and pd/ps left out the gate edges although the
kit's models take them in (permod 1).

**After an output short the regulator locked at 2.75 V (V4).** Reproduced on the
short bench before the fix: vout peaked at 2.906 V after the release and held 2.752 V
with pg high; the short drew 72 mA (`signoff sim signoff/nepra.toml short --corner tt`,
first version of the bench). Cause: pgc rose as vout passed 1.71 V on its way up, the
sequencer released the boost with vout 1 V high, and the gates stored that error.
Fixes: pgc now means "inside the window" (an over-voltage side in the comparator trips
at 1.849 V and releases at 1.833 V), so the boost is released and pg asserted only with
vout near its target; the sequencer releases the boost only on two consecutive
synchronised samples of pgc high (in the first overload run the over-voltage side lagged
a 0.8 -> 2.95 V rise, one sample of pgc read high, the boost was released at ~2 V and
held vout at 1.850 V until pg dropped again); and the pass current is limited by a sense
unit whose source sits on 0.3 MOhm from vin and whose drop turns on a clamp from vin to
vg. On the short bench vout is back in its window 1.1 us (tt) and 1.7 us (fast_hot)
after the release, peaking at 1.84 / 1.80 V, pg never high outside it (`signoff sim
signoff/nepra.toml short --corner tt,fast_hot`, before the last pass retune).
The limit is a threshold on the pass's vsg, so it falls with temperature: ilim (the load
at which vout leaves the window) ~23 mA at tt and ~9 mA at fast_hot, ~27 mA at
slow_cold where the pass's own dropout at vin 2.2 V sets it (scratch copies of the
ilim bench). A limit by current ratio was not built.
A first re-arm of the soft start held the ramp node within one |Vtp| of fb; the short
recovered as well without it, and it was removed.

**The current limit's sense unit closed a positive loop (crossings).** In `make
crossings`, the loop at ss, 125 C, vin 2.2 V, 5 mA read arg T = -175 deg at 10 Hz,
which the loop measurement refuses as a positive-feedback loop, and the load step there
read 269 mV. Cause: the sense unit's drain sat on vpd; with the pass in triode at vsd
0.4 V, a rise of vpd cut the sense current, raised its source node and turned the clamp
further off, so vg fell and vpd rose further; the EA's gigaohm output made even the
clamp's nanoamps a large gain. With the clamp disconnected the same point read 73 deg.
Fix: a vss port on the pass block and the sense drain on vss (72 deg there); the loop
bench also starts at 10 Hz, below the boost's pseudo-resistor corner (~0.5 kHz at
125 C), so that the lowest point of the sweep is in the flat region.

**The boost's DC current set vout's spread (mismatch).** With the 8 uA boost the dc
bench read sigma ~19 mV over 30 samples at tt (3 sigma 1.735 V against 1.746 V).
Scratch runs per sample (the same seeds as signoff) put the boost's net DC current into
vg at sigma 0.73 uA, which vout follows at -24 mV/uA (correlation -0.96): the pull-down
replica was one unit mirrored 4:1 (0.44 uA), the PMOS output mirror 0.37 uA, the class-AB
units against their replica 0.25 uA, the native mirror 0.25 uA. Fix: the pull-down
replica 1:1 in four units, the native mirror W 24 / L 3 and its cascodes W 8 / L 2
(which also cut the pull-down side's excess at 125 C from 5.8% to 1.7%), and the EA
pair W 16 with an 8 uA tail (~100 uS, 15 mV/uA). sigma 8.6-10.6 mV at the three
corners. Quadrupling the PMOS mirror halved its share but its pole cost 10-13 deg at
5 mA; it stayed. The stronger EA raised the loop gain, so Rz went back to ~3.3 kOhm and
the bleeder to ~40 uA for the light-load margin (scratch copies: tt 5 mA 47.9 deg, fast_hot
0.1 mA 47.2 deg, undershoot 243 mV at fast_hot on the extracted core).

**No load, after the matching work.** With the ~40 uA bleeder the whole run measured
the no-load system bench at every corner (pg rises, so vout is inside the window):
Iq 108.4 / 99.2 / 114.4 uA at tt / slow_cold / fast_hot (`signoff run
signoff/nepra.toml`, CI rehearsal), against 120 uA at tt; the bleeder is a third of it.

**PSRR at slow_cold fell to 19.3 dB on the extracted core (open).** The whole run read
19.3 dB at 100 kHz, 5 mA, slow_cold, where the core's schematic reads 26.6 dB (scratch
copy, `--schematic`). A 6 uA EA tail in place of 8 uA gives 34.0 dB there on the
extracted core, but 251.9 mV of undershoot at fast_hot with Rz ~3.3 kOhm, 44.98 deg at
tt, 5 mA with Rz ~3.6 kOhm, and at Rz ~3.45 kOhm 243 mV and 46.7 deg, while the
nominal slow_cold dc operating point at 5 mA no longer converged (0.97 V): not taken.
Records in doc/attempts/psrr_100k.md; the row stands in signoff/pending.

**Mismatch samples at slow_cold without an operating point (fixed in the bench).** At ss, -40 C,
vin 2.2 V some of the 30 samples have no converged .op (gmin and source stepping fail,
the transient fallback stops before the boost's picoamp bias chain settles) and read
~1 V; a .nodeset on the gates did not help. The spread where every sample converges is
sigma 9-10 mV. Fix in the dc bench, not the design: vout is read at the end of a 5 ms
enable from shutdown (boost released at 60 us, after vout has settled), which reads
within 0.16 mV of the .op where it converges and within 0.11 mV of a 2 s transient in six
samples, two of them the failing ones (scratch copies). All three corners with samples:
3-sigma ends 1.7634-1.8539 V (`signoff sim signoff/nepra.toml dc --corner
tt,slow_cold,fast_hot -j 1`, extracted core). Records in doc/attempts/vout_mismatch.md.

**No load: the start-up peak was stored on the boost's gates.** With the 8 uA boost
and the 40 pF Cz, the system bench at no load read vout 1.853 V at the end of its 40 us
(tt), though a bare .op there reads 1.802 V: vout peaked at 1.885 V at the end of the
ramp, decayed at the divider's 5 uA into 120 pF, and was still 35 mV high when the
boost was released, which the gates then held. Fix: a bleeder (a res_high_po from
vout to vss in the divider block), so the peak decays before the release: with ~20 uA,
no-load vout 1.798 V, peak 1.842 V, Iq 81.3 uA (`signoff sim signoff/nepra.toml system
--corner tt`); it is now ~40 uA (see the matching note).

**Power-good hysteresis grew with temperature (V5).** 16.3 mV at slow_cold, 27.6 mV
at fast_hot: n UT ln(1.4) of the switched mirror is PTAT. Fix: a second native pair on
a half-unit divider tap (40.5/57) takes the tail current while good, so the falling
trip is a resistor ratio: 23.1-23.9 mV at the three corners and at ss 125 C (pgcmp).
Met on the way: switching the pair's gate between taps injected charge right at the
trip (in 3 of 30 samples pgc fell 68 ns after rising): the tail is steered instead; a
gap in the steering let the mirror push current with no tail: a NAND latch makes one
switch close before the other opens; the idle pair's source kicked the stage-2 node:
Schmitt triggers on both stage-2 outputs. Open: 2 of 30 fast_hot samples still show a
68 ns pgc dip at the over-voltage release; the sequencer ignores dips under 4 us.

**The core layout.** One Magic script (layout/nepra_core.tcl) reads the devices of the
three block netlists, draws each with the kit's generator (fingers of at most 10 um,
guard rings), places them in rows block by block with matched groups together (the
boost's replicas among their twins, each native pair split into halves and drawn
ABBA between end dummies) and routes
each terminal on metal 2 to a channel of metal 3 and metal 1 tracks, with a metal 2
spine per net that spans channels. Met on the way: Magic named generated cells by a weak
hash, so two sizes got one cell drawn twice (each instance now gets its own tag); `select
cell` added to the selection, moving other devices (cleared first); Tcl divided sizes as
integers (W 48 came out as 45; sizes are floats now); the MIM top-plate pad needs 1.34 um
to other metal 3; 5 V n-wells need 2.0 um even on one net. The extracted core
(capacitance only, 4.25 pF of wiring) adds ~8 mV of undershoot at fast_hot over the
schematic, most of it on the boost's gate nodes gp and gn, which now have tracks with
empty neighbours.

## Third round: the over-voltage side, CI time, the model and the logic

**The over-voltage release could hold a part out of power-good (W1).** pgc meant
"inside the window", so an overshoot above 1.849 V on a load release dropped pgc, and a
part regulating above the 1.833 V release (within the spread at fast_hot) never
released it: pg and boost_en dropped after four cycles and stayed down. The
over-voltage side exists for one job, to hold a pending boost release while vout is
high (V4). Fix: an NMOS (xnob) parallel to the over-voltage leg of the comparator's
crossing, gated by boost_en_h, so once the boost runs only the under-voltage side moves
pgc. The over-voltage trips moved to a bench of their own (pgov), which also raises
vout to 1.88 V with the boost running: pgc stays at 1.000 of vddl at tt (`signoff sim
signoff/nepra.toml pgov --corner tt`, extracted core).

**The pgcmp bench was 44 min of CI's simulation time.** Its 91 runs (30 mismatch
samples a corner) each ramped through the under- and over-voltage trips, 445 us at
0.5 mV/us. The over-voltage trips need no samples, so they went to pgov (three runs),
and the under-voltage ramps now span only the trips' spread (1.693-1.733 V up,
1.705-1.665 V down): 190 us. A 1 mV/us ramp was tried first and read the comparator's
delay as 4 mV more hysteresis (30.7 mV at tt against 26.4 mV), so the rate stayed.

**The core's native pairs were side by side, not common-centroid.** Each pair was one
device a side in the schematic, so the layout could only place them A B. The EA pair
(xm1, xm2, W 16) and the comparator's four pairs (W 20, two fingers) are now two
halves a side (W 8 and W 10), drawn A B B A between end dummies; the mismatch of the
average of two halves equals that of the whole device. DRC clean, LVS matched, the
LVS fault (the EA's gates swapped on both halves) caught, area 45,789 um2, and
core_undershoot 171.2 / 145.7 / 244.6 mV at tt / slow_cold / fast_hot (`signoff run
signoff/nepra_core.toml`, extracted core in the schematic rest).

**The sequencer benches spend their time on the clock's edges.** The system run at tt
takes 12k time points over 40 us, about 100 around each clock edge (steps down to 10 ps
where the flops switch, which chgtol 1e-16 needs); a 50 ns step limit in place of 20 ns
changed neither the count nor the time (7.3 against 7.5 min). KLU in place of ngspice's
default sparse solver gave the same figures in 6.0 min (`signoff sim signoff/nepra.toml
system --corner tt --at iload=5e-3`, scratch copies of the deck): the transient benches
of the whole macro and of the comparator now use it. .noise is not run with KLU.

**The sequencer's routed block and gate-level runs.** The stock flow's first run put
40 hold buffers (delay cells of up to 1.2 ns each) into a block of about 30 cells: the SDC's 1 ns
clock uncertainty applied to hold as well as setup. Fix: 1 ns for setup, 50 ps for
hold (flow/nepra_seq.sdc); the routed block now has 8 repair buffers, 0 route
violations, setup slack 996.4 ns at ss_n40C_1v60 and hold slack 0.158 ns at
ff_n40C_1v95, both with the 5% derate (`signoff sim signoff/nepra.toml flow --corner
tt`). Met on the way: the flow's report step failed on `report_worst_slack -corner`
(this OpenSTA takes the corner only in `worst_slack`), and the stock Makefile then took
the failed step's log for a finished step, so flow/flow.tcl always starts from an empty
build/flow. The netlist in Verilator with the kit's Verilog cell models gave bias_en on
edge 1 and pass_en on edge 4: Verilator passes a flop primitive's new output to the
next flop on the same clock edge. Icarus runs the same models correctly (make test-gl),
and the logic bench's gate-level run in Verilator takes each cell's function from the
kit's Liberty through Yosys instead.

## The real-number model

model/nepra.sv (nepra_model) is the regulator's behavioural view for the chip's
simulations: the output node's charge balance, the pass current as a table of vsg and
vsd with its limit clamp, the EA as its measured current into vg against fb - vref with
ro, the vg node with Cgd from vout and the Rz-Cz branch, and the boost as its measured
current into vg against the coupled gate swing (alpha times vout's step, decaying
through the pseudo-resistors), with a 1 ns step. The model bench (`signoff sim
signoff/nepra.toml model --corner C`, scripts/model_bench.tcl) takes every parameter
from block runs of the extracted core, the pass, the divider and the load at the corner
and runs the 0.5 -> 5 -> 0.5 mA step on the model and on the transistors (extracted
core, the rest schematic):

| corner | undershoot, model | undershoot, transistors | error | alpha | boost at the least swing | run |
|---|---|---|---|---|---|---|
| tt | 177.5 mV | 168.3 mV | 5.5% | 0.894 | -57 uA at -0.30 V | `signoff sim signoff/nepra.toml model --corner tt` |
| slow_cold | 152.1 mV | 136.7 mV | 11.2% | 0.912 | -69 uA | `signoff sim signoff/nepra.toml model --corner slow_cold` |
| fast_hot | 232.6 mV | 243.3 mV | 4.4% | 0.875 | -46 uA | `signoff sim signoff/nepra.toml model --corner fast_hot` |

At slow_cold the model falls deeper from 100 to 250 ns after the edge (-152 against
-137 mV at 200 ns) while the transistors fall faster in the first 50 ns (-92 against
-74 mV). Not the boost's speed: with vout ramped down at 1.4 V/us in the block deck
for 0.18 V/us, the curve and the figure stay (152.5 against 136.7 mV, scratch copy,
`signoff sim signoff/nepra.toml model --corner slow_cold`). Cause not found yet.

The measured boost curve (vg held at its 0.5 mA value, vout ramped at 0.18 V/us) is
not symmetric: -57 uA for the gate 0.3 V down, +149 uA for 0.27 V up (tt). At the
step's own swing (~0.16 V on gp at tt) it gives ~28 uA, which the model's agreement
with the transistors supports.

**A DC sweep of the EA's input took over ten minutes.** The first block deck swept fb
by .dc with both cores in it; ngspice needed dynamic gmin stepping at every point (the
boost's pA gate nodes), and the run was stopped after 10 minutes in that sweep. Fix:
fb is ramped slowly in the block deck's transient (10 mV/us from 1.0 to 1.4 V, vg
held), the curve binned from it, and ro taken from vg's admittance at 10 Hz; the
block deck now takes about 2.5 minutes.

**Verilator's $sscanf returned -1 on every parameter line.** The first reader used
`$sscanf(line, "%s %f %s", ...)` and required a count of 2, to reject trailing text;
Verilator returns -1 when the input ends before the conversions do, so every line was
refused (the tt bench failed in the model's run). Fix: the reader splits the line into
tokens itself, requires exactly two and checks the value's characters as a number
before converting it; an unknown name, a garbled value or an index out of range stops
the model (make test-model, tests/cases/model_params_*.txt).

**Planted fault (tests/faults/cc_tenth.patch).** The boost's coupling capacitors at a
tenth of their area, the core redrawn (`make layout`): the model bench reads alpha
0.468 for 0.894 and the model's undershoot 341.3 mV (transistors 326.7 mV) at tt
(scratch copy with the patch, `signoff sim signoff/nepra.toml model --corner tt`),
497.3 mV (transistors 501.5 mV) at fast_hot and 261.0 mV (transistors 257.1 mV) at
slow_cold, each over the row model_undershoot's 250 mV.

## Fourth round: the overload's release, PSRR cold at 2.2 V, the boost's bias after enable

**An overload's release drove vout to 2.97 V (R4, W2).** With the pass in its current
limit the boost is held; on the release vout rises fast and pulls vg up only through the
pass's gate-drain capacitance, so vg stops at 1.66-1.87 V, short of the ~2.0 V that
0.5 mA needs, and the EA (8 uA, and Cz behind Rz) needs microseconds to take it further.
A shunt on vout cannot help: held at its clamp, vout stops pulling vg, and even a 100 mS
behavioural shunt peaked at 1.99 V. Fix: nepra_ovr, a pull-up of vg switched by a native
pair on x against vref, armed only while the pass is on and the boost held (no Iq in
regulation). x is ovtap at DC (200 kOhm) and vout's fast rise 1:1 (1 pF), because the
divider's tap lags a 10 V/us rise by ~0.2 V and a comparator on the tap alone fired at
vout ~2.0 V. Peak 1.847 V at tt, 1.810 V at fast_hot, 1.818 V at slow_cold (`signoff sim
signoff/nepra.toml overload --corner C`, extracted core). Two failures on the way: the
lead network also sped up ovtap and through the divider fb (-2.2 deg at 5 mA), so native
switches open it while the boost runs; and a W 4 / L 1 mirror left the pair no drain
voltage at vin 2.2 V, -40 C, where the pull-up held vout at 1.763 V (mirror now W/L 80).
Still seen: the pull-up and the pass ring at ~11 ns for the last ~50 ns of the release
edge (vout 1.73-1.84 V at tt); a 1 kOhm source resistor damped it but peaked at 1.96 V.

**PSRR at slow_cold fell 7 dB on extraction (19.3 dB).** The earlier split blamed the
wiring on the EA's bias and tail nets; a run net by net (AC ripple on each net against
vin, scratch copies of the extracted run folder) found one cause: the nb gating switch
(W 0.42, gate at vin) sits in weak inversion at vin 2.2 V, -40 C (Vgs ~1.05 V, ~4 MOhm),
so ~30 fF of wiring from nets that follow vin (vcp, pb, r1) put 5% of vin's ripple on
nb, and pb and the fold sources followed. Fix: the switch at W 16: 26.1 dB (`signoff sim
signoff/nepra.toml psrr --corner slow_cold`, extracted core). At ss, 125 C, vin 2.2 V the
loss is at low frequency (3.3 dB down at 1 kHz): ib_boost sits ~1.76 V up extracted, and
xmib has 0.44 V against its 0.34 V saturation voltage; still 24.35 dB there.
The psrr bench took its ratio at any operating point: a scratch variant read 30 dB with
vout at 0.97 V. It now prints vout at its .op, held by the rows psrr_op and
psrr_op_hot_low (1.746-1.854 V).

**The pseudo-resistors' bias starts on its blocking side (W7, not fixed).** After enable
kq and the replica gates approach their pA set point from the side where the diodes
carry no current; at the release bnn was 1 V low and the resistance open for ~3 ms at
27 C. A preset (a pfet tying kq to kp while the boost is held, ~1 nA) left the gates on
the conducting side at tt and slow_cold, but extracted it needed the replica gate nets
kept clear of ben_b in the layout (21 fF had undone it), which took the core to 52,180
um2, over its 0.05 mm2 budget, and bnp still blocked at fast_hot (119-160 mV). Not
merged; records in doc/attempts/review_w7.md and review_w6.md.

**The core's sign-off listed the undrawn blocks beside the core.** With the pass, divider
and level shifters in nepra_core.toml's library (layout ""), signoff held
core_undershoot as not drawn. The plan has that configuration list the core alone; the
decks bring the rest in as schematics. core_undershoot is now judged on the extracted
core: 145.7-244.6 mV over the three corners (`signoff run signoff/nepra_core.toml`).

**CI time.** Read from a whole run's folders (`signoff run signoff/nepra.toml` on a clean
clone, three other simulations beside it): the dc bench's 372 runs took 7,160 s of
simulation (about 8 s of each is ngspice reading the kit's models), the system bench
4,540 s, pgcmp 1,490 s, the short, shdn and overload benches 660-910 s each, the model
bench 770 s with as much again for its fault. make test now runs beside the two
sign-off runs instead of before them, and the model bench's block transient steps at
40 ns in place of 10 ns (its figures move under 0.1%, 155 to 112 s at tt). A looser
trtol on the system bench was tried and rejected: at trtol 7 it took 192 s against 316 s
at tt but gave pg on edge 3 in place of 4 (t_pg 12.5 against 14.5 us).

**The first rehearsal with nepra_ovr failed on two rows.** The model bench's command
lists the cells whose netlists it is given, and nepra_ovr was not among them, so its
load-step deck met an unknown subcircuit at every corner (model_agreement and
model_undershoot without a value, and the cc_tenth fault with nothing to catch). Fix:
nepra_ovr in the bench's cell list. The DC bench top (benches/ana_sch.spice) had been
given nepra_ovr too, and boost_gmin's operating point at 1000x lower gmin then moved vout
by 847 mV and gp by 400 mV at slow_cold (v2_gmin 400.3 mV): a second solution with the
block's nodes off, not analysed. The top leaves the block out again (it is off while the
boost runs; v2_gmin 0.026 mV) and the case stands in signoff/pending (ovr_gmin). The
rehearsal after both fixes (`bash .ci/run` on a clean clone of 217d370) ended exit 0 in
43.9 minutes.

## Fifth round: the boost's bias, its gates after an event, shorts, the hot low-supply step

Figures from the schematic (`signoff sim signoff/nepra.toml BENCH --schematic --corner
C`) unless a paragraph names the extracted core; the core was redrawn at the end of the
round (last paragraphs).

**ib_boost rested on one poly resistor (X3).** ib_boost sat at the rn diode plus 2 uA
through 425 kOhm of res_high_po, so vx, rp and bpp moved with the sheet (-15 / +14 %).
Fix: a native diode (nfet_05v0_nvt W 1 / L 11, gate and drain on ib_boost, source on rn).
It keeps the levels of the resistor at tt and at ss, -40 C (ib_boost 1.690 / 1.818 V
against 1.677 / 1.808 V) and drops more at 125 C, where the EA's xmib had least room: at
ss, 125 C, vin 2.2 V xmib keeps 0.551 V against a 0.359 V saturation voltage (0.506 V
before); at ss, -40 C, vin 2.2 V 0.382 V against 0.249 V; bpp 0.133 V there.

**The set-current floor was not set by its ratio (X3).** By W/L the old chain gave 0.09 pA;
it measured 6 pA at tt, 27 C (scratch .op). Narrow units carry a Vt step: a W 1 5 V pfet
carries about 1.4x its share of a W 32 diode, and at L 1 the stack's top unit added DIBL
(a W 32 / L 4 diode against eight W 1 / L 4 units in series gave 1/43 for 1/256). Fix:
W 1 units throughout, the diodes as one device of W 1 fingers (nf 32 and 16) and the
outputs as stacks of units: 2 uA / 64 / 256 / 48, 2.6 pA at tt 27 C (2.0 at ss, 4.2 at ff).
The junction replica xk6 is W 800, for the clamps' junctions on the gates, so iset is
~8.8 nA at 125 C. The first try drew the diodes as m copies; the layout script draws
each copy with its own guard ring in one row, and the core grew to 325 um wide.

| corner, temperature | pseudo-resistor gn / gp | iset |
|---|---|---|
| tt, 27 C | 21 / 25 GOhm | 2.6 pA |
| ss, -40 C | 36 / 41 GOhm | 1.7 pA |
| ss, 27 C | 28 / 32 GOhm | 2.0 pA |
| ff, 27 C | 12 / 15 GOhm | 4.2 pA |
| ss and ff, 125 C | 8 - 12 MOhm | 8.8 nA |

(scratch .op with a 1 A AC test current at 10 uHz on the gate node; `signoff sim` with the
corner's models.) At 125 C the pair's corner is ~8 kHz with Cc; the gates sit 2-4 mV under
their replicas there (boost_bias), 0.9-1.2 mV at 27 C.

**vx - gp on the thin-oxide pull-down during a short (X6, W4).** benches/boost_short.spice
shorts vout through 1 Ohm for 2 us with 5 ns edges from a regulating .op. With the old W
0.42 clamp gated by rn: 2.138 V at slow_cold, 1.929 V at tt. Fix: lvt clamps with the gate
on vss on each coupled gate, on from a Vt under vss. First try with their drains on vx:
1.857 V, but the clamp itself then took 2.2 V from drain to source. The drains are now on
rp, which sits within mV of the gates in regulation (no channel current, only junction)
and keeps each clamp's Vds under 1.05 V. W 80 on gp read 1.891 V at ss, vin 3.6 V but its
leakage broke R8 (0.90 uA at ff, 125 C) and R9 (2.23 mV at ss, 27 C); W 40 kept. Now
1.766 / 1.902 / 1.573 V at tt / slow_cold / fast_hot and 1.934 V at ss, -40 C, vin 3.6 V
(the three coupling units move gp further than one did: 1.873 V with two).

**A displaced gate pair held vout out of its window (X1, W3).** The gates store the vout
at which they last sat at their replicas, and the class-AB stage's current grows
exponentially with the displacement while the EA sinks at most 8 uA, so the boost holds
vout near that stored value; the pair relaxes only at iset. With boost_en held high a
2 us short left vout at 1.398 V (tt), 1.642 V (slow_cold) and 1.144 V (fast_hot) 37 us
after the release, gp 348 / 612 mV above its replica at tt / slow_cold (the clamps move
charge onto the gates; scratch copy of boost_short run to 40 us). The slow_cold load
step's 0.96 V state is the same stored charge, left by ngspice's transient operating point.
Fix: a displacement guard in the boost. Native pairs compare each gate with its replica
(the replica halves 1.375x wide, so it acts on a mean displacement of ~11 mV at 27 C,
8 mV at -40 C and 15 mV at 125 C, either way); a held displacement drains a 0.5 pF timer
at 0.1 uA, so only one that lasts ~5 us trips (a legal release burst takes the timer 0.35 V
of its ~1 V); the trip closes two switches from the gates to their replicas and holds them
while its line decays at 26 nA into 0.5 pF (~40 us at vin 3.0 V), so vout is back before
the gates are let go. benches/boost_dip.spice (2 us short, or vin sagging to 1.9 V for
100 us): at 200 us every case reads vout 1.7925-1.8034 V, gates within 3.5 mV of their
replicas, and the guard released. Met on the way:
- sensing the net current with 1/16 copies of the two mirrors: W 1 pfet copies carry
  1.4x their share (tripped at DC), and a stack of three W 1 units is 1/24 of the W 8
  diode in strong inversion, so at fast_hot (40 uA up, 32 uA down, 7 uA net) it missed;
- the pairs' summing node sits a pair-source above vss (0.6-0.9 V), enough to hold the
  timer's NMOS on at DC: a second stage gives a rail-to-rail decision;
- W 8 / L 2 pairs and a W 2 / L 2 mirror load gave 4.7-5.5 mV of offset (sigma, 30 samples,
  scratch deck of the comparator) against a 7 mV threshold, and 7 of 13 samples sat
  tripped at DC; W 16 / 22 at L 4 and a W 2 / L 8 load: 1.1-2.4 mV, 3-sigma ends above
  +2 mV at every corner;
- sensing gn alone missed the tt short (gn 12.6 mV, gp 50.9 mV above their replicas);
- a release during a 1.9 V brown-out stored the sagging replicas, 23.8 mV under them
  after vin returned at slow_cold: a second, downward comparator.
The pairs load the gates (~0.3 pF each): with two coupling units on gp the undershoot at
125 C, 2.2 V grew 7 mV; gp has three units now and gn 27 x 27 um.

**Undershoot at 125 C, vin 2.2 V (X2).** 263.9 / 261.9 mV at ss / ff (schematic, before
this round). Doubling gp's coupling gave 254.4 / 247.9 mV; a faster native mirror (W 16 /
L 2) changed nothing (254.2 / 247.5 mV), so the burst is set by gp's swing, not the mirror.
With the guard and three units 254.8 / 248.7 mV. With Rz at l 9.5 and Cz at 20 units in the
pass (a scratch copy, not in this round's pass) 237.6 / 233.7 mV with the final boost.

**The guard's decision nodes floated with the bias off.** gy and gz (gates of the
rail-to-rail stage) had no path while the tails were off; a PMOS from vin, on while
boost_en_h is low, holds each. The system and stepsys benches (sequencer, transistor level)
did not finish within their 20 and 30 minutes at tt in this round, with this cell and, in a
scratch copy stopped at 13.5 us, with the cell as it was before the round (over 10 minutes
for either), so their rows were not read.

**A short shorter than the pg filter left pg high and the boost displaced (W3, X6).** pg
and boost_en fell only after four synchronised low samples of pgc (~5-6 us), so a 2 us
short at tt left vout at 1.446 V after its release with pg and boost_en high for 4 us,
and a 10 us short at slow_cold held pg high for 7.5 us with vout at 0. Fix: a deep-dip
comparator in nepra_pgcmp (native pair W 4 / L 2 on a 51/57 divider tap, dptap, against
vref, 0.5 uA; trip at vout ~1.33 V falling, ~1.38 V rising) whose output dip clears
pg, boost_en and the pgc synchroniser in nepra_seq at once, unfiltered. Every flop it
clears has a low D input while vout is below the pg trip, so the clear's release is not
a timing hazard. After the dip the boost stays precharged until pgc has been seen on two
samples and is released on the third edge, as at start-up: this is the hold of about the
recovery time that the first look at W3 asked for. Legal load steps keep the 4-cycle
filter: the worst undershoot (<= 250 mV) leaves vout above 1.55 V, 0.2 V above the trip.
In a scratch copy of the short bench at tt (2 us, 1 Ohm, applied at 28 us with pg high,
schematic core) pg and boost_en fell within one clock of the short, vout was back at
1.78 V 1 us after the release with a 1.795 V peak, and boost_en and pg rose again at
34.0 and 35.0 us. The comparator's own bench (dip, rows x6_dip_*) reads trips of
1.327-1.328 V falling and 1.364-1.396 V rising and 47-74 ns from a 10 ns short edge at
every corner and at ss/ff, 125 C, vin 3.6 V (`signoff sim signoff/nepra.toml dip
--corner tt,slow_cold,fast_hot --schematic`).

**nepra_ovr's input had no DC path while the boost runs (X4, ovr_gmin).** Its pair's gate
x is held by ovtap through rx and two native switches, both off while the boost runs,
so its operating point was the simulator's: boost_gmin at 1000x lower gmin moved vout by
847 mV with the block in the DC top. Fix: 1 MOhm (res_high_po, l 1000) from ovtap to rx,
beside the switches; it leads the divider by ~6% of what rx and cx did, which the
switches were there to remove. With the block back in the DC top (benches/ana_sch.spice)
v2_gmin reads 0.026 mV at slow_cold (`signoff sim signoff/nepra.toml boost_gmin --corner
slow_cold`).

**The error amplifier's ib_boost output had no headroom at 125 C, vin 2.2 V (X2).** The
W/L 1 output shared the fold's PMOS diode; at ss, 125 C, 2.2 V it kept 0.44 V against its
0.34 V saturation voltage and the boost's bias followed vin (24.35 dB at 100 kHz, 5 mA).
Fix: a 2 uA branch of its own at L 4 (xmn4 into the diode xmibd, output xmib, W 16 / L 4,
switched off with the bias), and 2.3 pF of 5 V NMOS gate (xcib) from ib_boost to vss: ib_boost
is a ~0.4 MOhm node, and xmib's drain capacitance carried vin's ripple onto it and through
the native followers onto vx (13% of vin at 100 kHz). 28.7 / 29.6 dB at ss / ff, 125 C, vin
2.2 V (extracted core of that round). A current that tracks temperature (a constant-gm cell,
alone or with a fixed part) gained 2-3 deg at ss, -40 C, vin 3.6 V but either starved the
boost's bias stack at -40 C (r8 2.65 uA) or spread ~30% between ss and ff and moved vout
past its mismatch window at ff, 125 C, 0.1 mA; records in doc/attempts/psrr_100k.md and
doc/attempts/phase_margin_cold_high.md. The EA's d1 (gate of xmm1, xmm2) floated with
the bias off (X4): xmm1o pulls it to vss then.

**The 5 mA margin at ss, -40 C, vin 3.6 V was 38.4 deg (X2).** The crossover there is
~25 MHz, where the boost's mirror poles sit. Fix: Rz in p+ diffusion (res_generic_pd__hv,
w 1 / l 15.5, ~2.9 kOhm at 27 C), whose resistance rises ~25% from -40 to 125 C against
~9% for res_high_po: lower where the loop is fastest, higher where the pass is near triode.
45.96 deg with the previous boost, 46.07 deg with the final one on the redrawn core. Cz at
20 units (36 pF) gave the step at 125 C, vin 2.2 V 246.5 mV on the schematic core and
249.76 mV extracted, but the 0.1 mA margin at ff, 125 C fell to 44.90 deg extracted (47.4
on the schematic), a locked row that was met; Cz stays at 22 units and undershoot_hot_low
stays open at about 262 mV (doc/attempts/undershoot_hot_low.md).

**Benches read figures from states that were not regulating (X1).** The slow_cold load
step started from ngspice's transient operating point with vout at 0.72-0.96 V. Now the
load step, dc and the model's step enable from shutdown in the sequencer's order through
1 kOhm with 5 ns edges and print vout and vg before the step (rows loadstep_op,
loadstep_op_hot_low, model_op, dc_settled); loop, psrr, zout, noise, reg and dropout take
their .op from a .nodeset written by a settle deck (benches/settle.spice, scripts/opstart.tcl)
and fail on the transient fallback (rows loop_op, loop_held_op, psrr_op and the datasheet
benches' own). Three failures on the way: the settle deck's shutdown .op itself needed the
fallback at ss, -40 C, 0.1 mA (it now starts from no supply with uic and ramps vin, vddl
and vref in 1 us); the loop's nodeset alone still fell back and once landed on the 0.96 V
state, and the held half converged silently at vout 0.396 V, until the .op had 2000 Newton
iterations (itl1); and the held margin at slow_cold, 5 mA (47.7 deg) had come from the
transient op: 53.7 deg from a regulating state.

**Logic levels were judged against the signal's own extremes (X5).** meas::logic now
takes its thresholds from vddl and fails unless each high stretch reaches 0.9 vddl and each
low one 0.1 vddl; recover fails if pg never drops, holdhigh if pg and boost_en are not
high at the first step, short if pg is not high when the short comes; every column a deck
writes is required (meas::need); shdn and the system's Iq take each rail on its own
(|ivin| + |ivddl|). Each rule has a test with a case in tests/cases/ (dead pgc, half
swing, dead pg, missing gate2 columns, rails of opposite sign, pg stuck low).

**The hysteresis spread past its own row over the samples (X8).** Judged over pgcmp's 30
mismatch samples at each corner, v5_hyst_flat read 23.1-31.1 mV (13 of 90 outside 18-28;
sigma 1.4 mV, means 25.5-27.1 mV), as the review expected. The two pairs' offsets move the
two trips apart, so the spread stays; the centre moved instead: the falling tap at
40.45/57 in place of 40.5/57 (fifth, quarter and tenth units), 19.2-25.0 mV over the 90
samples (`signoff sim signoff/nepra.toml pgcmp --corner tt,slow_cold,fast_hot
--schematic`). 40.4/57 overshot (17.2-23.0 mV): the comparator turns a tap's move into
~1.5 times as much at vout.

**The drawn core shorted the boost's gates to vss.** The clamps' staggered gate contacts
(lvt, L 0.15, several fingers) put a via at each bottom contact over the drain and source
vias on metal 2, so gp, gn and rp met vss, and an extracted run read vout 2.18 V and PSRR
-0.07 dB. Gates on their body net are now tied to the ring in local interconnect; any other
gate at that length is drawn a finger a unit.

**The core came out at 79,000 um2 against its 50,000 um2 budget.** The devices are a
fifth of it; the rest was channels, spines and rows filled to half their height. Fix, in
the one script: nets whose channels lie a row apart share a spine column (gp and gn keep
theirs with an empty column each side); tracks kept as interval lists; capacitors whose
bottom plate is on vss or vin drawn on metal 3/4 over the device rows (which carry only
local interconnect, metal 1 and metal 2), 2 um off the matched pairs, 1.45 um apart (capm
to unrelated metal 3 is 1.34 um), those on vin 1 um off the high-impedance nodes and bias
lines; rows 140 um wide. 161.7 x 294.3 um = 47,577 um2, DRC, LVS and PEX clean (`signoff
run signoff/nepra_core.toml --only drawn`). Two failures on the way: metal 4 spines over
the rows (75,400 um2: a metal 4 spine lands only on a metal 3 track, which cost the mixed
metal 1 / metal 3 packing), and the coupling capacitors (plates on vout) over the rows as
well, which coupled vout to the pseudo-resistors' bias (bpp 9.3 fF, ib_boost 20.1 fF) and
cost 2-4 mV of undershoot; they keep a row of their own. Extracted, against the unshrunk
layout: fast_hot undershoot 232.3 mV (238.5), PSRR at ss, 125 C, 2.2 V 30.35 dB (30.09).

## Sixth round: where the benches start, start-up at ss, -40 C

**Four benches started from a state the simulator chose.** system, short, ilim and pgcmp
began at a .op that converged only by ngspice's transient fallback, and the state it left
depended on the run: two runs of the same system deck at slow_cold, 5 mA (stop time 40 and
26 us) started at vout 0 V and at 2.09 V with the pass gate at 0.63 V. ilim read vout
1.704 V before its load ramp at slow_cold (ilim_op). Fix: each starts from no supply (uic),
supplies and reference up in 1 us; system and short release reset at 1 us and record from
1.5 us, ilim enables in the sequencer's order and ramps its load at 50 us, pgcmp enables
its bias at 2 us and records from 4 us. ilim_op then read 1.791 V at slow_cold (`signoff
sim signoff/nepra.toml ilim --corner slow_cold`, schematic cells around the extracted
core); system gave its rows at slow_cold, tt and fast_hot, short and pgcmp theirs at slow_cold.

**Start-up at ss, -40 C, 2.2 V, 5 mA stays at 25.50 us (limit 25).** From no supply it
reads as from the fallback: vout leaves 0 V 7 us after en and rises at 0.12-0.13 V/us.
Doubling the soft-start current (1 uA into 2.4 pF) left it at 25.50 us and took 1 us off at
tt. With the nodes written out, ss reaches vin by 13 us while fb is at 0.35 V, and vg sits
at the error amplifier's output floor, 0.83-0.77 V, the 0.770 V it holds in regulation at
5 mA there: the 960 um pass in saturation gives about 13 uA over the load, which is the
ramp. The change was not kept; a lower floor for vg or a wider pass are the next tries.
doc/attempts/startup_time.md.

**The model bench has no value at fast_hot.** The boost's lvt gate clamps hold the p gate
within 16 mV of its rest while vout rises 0.65 V (blocks_tran.dat of the model bench at
fast_hot in the CI run of 0b4bf4d, extracted core), so the fit's check for
a swing past +50 mV fails and the model takes no parameters there. The fit has no form for
a clamped side yet; model_agreement, model_op and model_undershoot are open at fast_hot.

## Seventh round: thin-oxide stress at enable

Runs named here: the system bench is `signoff sim signoff/nepra.toml system --corner C
--at iload=5e-3`, the dip bench `signoff sim signoff/nepra.toml dip --corner C`, the model
bench `signoff sim signoff/nepra.toml model --corner C`; each on the extracted core with
the other cells from their netlists.

**Every rising enable lifted the deep-dip node past the 1.8 V devices' rating.** No bench
read device voltages through start-up; the row z1_lv_stress now does (system bench: every
1.8 V device of the extracted core, |vgs|, |vgd|, |vds| and |vgb| from the supplies' rise to
40 us, 1.95 V). As found it read 2.190 V at tt and 2.416 V at fast_hot (system bench): dpn,
held at vddl by 0.2 uA, rose to 2.42 V at boost_en_h's rise and stayed over 1.95 V for about
0.9 us, on the gates of the dip inverter. Cause: the layout ran dpn's metal 3 track beside
boost_en_h's and bias_en_h's (8.7 and 2.4 fF of its 43 fF, extracted) and beside dip's
(9.8 fF). Fix, in the layout script: dpn and pgn each run between two vddl tracks on metal
3, their spines between two vddl columns, so 87-91% of their wiring capacitance is to vddl
(dpn 64 of 71 fF, pgn 42 of 48 fF; boost_en_h's 0.4 fF the largest from a moving net); they
also follow vddl up at power-up, as pgc and dip must stay low. dpn now peaks at 1.812 V at
tt and 1.964 V at fast_hot (system bench). The deep dip keeps its trip and response (dip
bench, tt / slow_cold / fast_hot): trip 1.311 / 1.312 / 1.313 V, delay 230 / 269 / 180 ns
(before: 1.312 / 1.311 / 1.313 V, 227 / 275 / 180 ns); its release, with dpn's larger
capacitance, moved up 5-9 mV to 1.459 / 1.431 / 1.483 V (at most 1.5). The core is
164.8 x 300.2 um = 49,464 um2, DRC clean and LVS matched (`signoff run
signoff/nepra_core.toml --only drc,lvs`). The load step at 125 C, vin 2.2 V moved with the
wiring around the shields: 262.28 mV at ss and 252.09 mV at ff in the CI run of 6dbb881,
against 262.26 and 251.88 mV before; with the shielded spines sorted before the others in
place of after them it read 262.19 and 252.00 mV (`signoff sim signoff/nepra.toml loadstep
--corner slow_cold,fast_hot --at vdd=2.2 --at temp=125`).

**The row then found the pull-ups' inner nodes, open at fast_hot.** With dpn and pgn shielded
the row reads 1.910 V at tt and 1.699 V at slow_cold (met) and 2.068 V at fast_hot (system
bench; the same in the CI run of 6dbb881): the inner nodes of pgn's thin-oxide pull-up, held
by ~80 nA, rise 0.12 V over vddl when pgc rises beside them (3.5-3.6 fF). Both pull-ups on
5 V devices with the node next to pgn shielded brought fast_hot to 1.962 V, but took a row
out of the core; the router then moved the boost's neighbours, the p gate's rise peaked at
+42 mV in place of +63 mV at tt (model bench), under the +50 mV that the boost fit needs, and
the model rows lost their value at tt (the CI run of d43d5b8). That change was not kept. At
fast_hot vddl is itself 1.95 V, and pgc and dip go 4-7 mV under vss as their inverters'
inputs fall. Records: doc/attempts/z1_lv_stress.md.

**make datasheet no longer ran through.** The datasheet benches had become command benches
(scripts/opstart.tcl), which log to command.log, and scripts/datasheet.tcl read only run.log;
the load-step plot's window (8-28 us) predated the bench's start from no supply (steps at 60
and 70 us), so gnuplot found no points; and the rows held at every mismatch sample gave one
table line a sample (150 lines). Fix: datasheet.tcl reads either log and gives such a row one
line a condition over its samples (tests/datasheet.test.tcl); the plot's window is 58-78 us.
