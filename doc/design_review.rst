NEPRA review table
==================

Every finding of the reviews of NEPRA: R1-R13 from the review of the plan, S1-S2 from
the second reading of the plan, V0-V7 from the review of the first landing, W1-W7 from
a reading of the changed design (the boost's bias, the set-current pseudo-resistors, the
release rule and the current limit) by a reviewer with no part in them, with two runs of
its own (overload at fast_hot, short at slow_cold); the rest of W1-W7 is by reading and
hand arithmetic; W1-W4 are fixed, W5-W7 open or stated. X1-X8 are from the review of the
signed-off figures at the worst legal conditions; Y1-Y4 from a reading of the changed design
(the boost's bias and guard, nepra_ovr's DC path, the deep-dip response, the EA's ib_boost
branch and the pass's Rz) by a reviewer with no part in them, with eleven runs of its own on
the schematic core. Z1 is from a run of the whole macro, extracted core, through its
enables. Each row
gives the failing case as it was found, its severity, what was done, and the run or row
that covers it today. Figures are from the schematic (hand-written SPICE with estimated
wire loads, the core extracted where a bench runs through signoff/nepra.toml) unless marked; a run is ``signoff sim signoff/nepra.toml BENCH --corner C``,
"every corner" is the whole ``signoff run signoff/nepra.toml`` (tt, slow_cold,
fast_hot). Rows named r*, s* and v* are the project's own in signoff/nepra.toml. Where a
row is not met it stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding and failing case
     - severity
     - what was done
     - covered by, status today
   * - R1
     - enable overshoots toward vin
     - serious
     - soft start by series min-select devices in the EA; vg preset in the bias window
     - system ``vout_peak_v`` at 0.1 and 5 mA (locked startup_peak, own r1_startup_peak_tt): at most 1.815 V (fast_hot, 0.1 mA), every corner
   * - R2
     - vin up with vddl at 0 must leave vout at 0
     - serious
     - vddl detector in each level shifter holds its output at 0
     - vinramp, r2_vin_first (<= 0.1 V), tt: 7.4 mV
   * - R3
     - an ideal load sink drives vout into breakdown before enable
     - serious
     - every bench loads vout with benches/load.spice (5 V NMOS mirror, PWL reference, 20 pF)
     - built; no bench has an ideal sink on vout
   * - R4
     - after an overload the boost bias stays displaced
     - serious
     - the sequencer drops pg and boost_en after four low cycles of pgc (re-precharge); the overload is now 40 mA, past the current limit, so it does drop pg
     - overload, r4_pg_back 4.48 us, r4_vout_back 1.797 V, r4_peak 1.847 V at tt (met, with nepra_ovr; W2); fast_hot 1.810 V, slow_cold 1.818 V (``signoff sim signoff/nepra.toml overload --corner C``)
   * - R5
     - false power-good with vin absent
     - serious
     - the vin-domain output crosses into vddl through a 5 V NMOS against a weak pull-up
     - novin, r5_no_vin (pg <= 0.2 V), tt: 0.16 mV
   * - R6
     - no damping at vg; a Miller capacitor would cost the PSRR
     - serious
     - Rz-Cz from vg to vin in the pass block (now ~3.6 kOhm, 40 pF), no Miller capacitor
     - loop ``pm_held_deg`` (r6_pm_held) at 0.1 and 5 mA, every corner: at least 47.6 deg (fast_hot, 0.1 mA)
   * - R7
     - PSRR needs loop gain and vg tracking vin
     - serious
     - Cz to vin; the psrr bench prints vg_track_db
     - psrr, r7_vg_track now -3 to +1 dB (V6), every corner: 0.29-0.80 dB
   * - R8
     - the boost gate is a second DC set-point
     - serious
     - replica-biased class-AB, matched units; the boost is released only with vout inside the window (V4)
     - boost_bias ``idc_vg_ua`` (r8_idc_vg <= 0.75 uA) at -40, 27 and 125 C, every corner: at most 0.63 uA (slow_cold, -40 C)
   * - R9
     - ngspice's gmin fakes the leakage
     - serious
     - gmin 1e-15 in signoff's [spice] options; pseudo-resistors set by the circuit (V2)
     - boost_bias at 27 C, r9_bias_27c (<= 2 mV), every corner: at most 0.044 mV
   * - R10
     - the pseudo-resistor is not a linear resistor at 125 C
     - serious
     - replaced by a set-current pseudo-resistor (V2)
     - boost_bias at 125 C (locked boost_bias_leakage, <= 50 mV), every corner: at most 1.84 mV
   * - R11
     - the comparator's stack does not fit at 2.2 V, ss, -40 C
     - serious
     - weak-inversion short-L PMOS loads; the window comparator keeps the budget (0.17 V spare)
     - pgcmp at slow_cold: rise 1.700-1.721 V (3 sigma), hysteresis 25.1 mV
   * - R12
     - pg four cycles after the trip
     - serious
     - boost_en on edge 3, pg on edge 4; the boost now also needs pgc high on two synchronised samples
     - system ``pg_edge`` = 4, ``boost_edge`` = 3 (r12_pg_edge, r12_boost_edge), tt; make test-rtl (17 passed)
   * - R13
     - the light-load output pole was misstated
     - moderate
     - the Rz-Cz zero sits under the 0.1 mA crossover; a ~20 uA bleeder on vout
     - loop at 0.1 mA, every corner (locked phase_margin): at least 47.2 deg (fast_hot)
   * - S1
     - a legal load step can drop pg and the boost
     - serious
     - four synchronised low cycles before a drop (N_DROP)
     - stepsys, s1_pg_holds and s1_boost_holds, tt: no drop
   * - S2
     - signed errors pass max-only rows
     - moderate
     - shift_mv, err_pct and the other max-only figures are magnitudes, tested with both signs
     - tests/meas.test.tcl
   * - V0
     - CI red for a new user: the system bench at tt had not finished in 20 minutes under CI's load, shdn not in 10; 61 minutes in all, SIGNOFF FAIL
     - serious
     - the sequencer decks step at 20 ns with chgtol 1e-16 and trtol 1 (the flops' charges were under the default chgtol); clock receiver on the macro's clk pin; the core's lock file copied
     - whole CI on a clean clone: every bench finished within its bound; 42 minutes on 8 cores, over the 30 minutes aimed at (the sequencer benches and the mismatch runs on the extracted core)
   * - V1
     - boost too weak at 125 C: loadstep at fast_hot 295 / 308 mV
     - serious
     - class-AB stage at 8 uA a side, four units against one replica, thin-oxide lvt pull-down at L 2, cascoded pull-up
     - loadstep, locked undershoot and overshoot, every corner: 168 / 137 / 243 mV and 119 / 95 / 169 mV (tt / slow_cold / fast_hot); stretch 150 mV met at slow_cold only
   * - V2
     - pseudo-resistors left to the devices' zero-bias current: no operating point with the boost active at ss, -40 C
     - serious
     - nfet and pfet in series with gates from diode replicas at a set current (a floor of pA from the bias plus a junction-leakage replica); dc, loop and psrr all run with boost_en high. Resistance reached (scratch .op runs): tt 8.6 GOhm at 27 C, 0.13 at 125 C; ss 20.5 and 0.14, 12 at -40 C; ff 3.5 and 0.10. Tens of GOhm at 27 C only at ss: the floor's stacked minimum units give 6-13 pA at tt and ff; at 125 C a tenth of the plan's 1 GOhm, which holds the shift under 2 mV with the nodes' own leakage
     - boost_gmin, v2_gmin (gates move < 1 mV with gmin and abstol 1000x lower), slow_cold: 0.026 mV; dc, loop and psrr run with boost_en high at every corner; the dc bench reads vout at the end of a 5 ms enable transient, and all 30 mismatch samples converge at every corner (vout_mismatch met in the whole run)
   * - V3
     - PSRR at 5 mA, 100 kHz, vin 2.2 V: 18.0 dB at ss 125 C, 21.9 dB at ff 125 C
     - serious
     - pass of 24 units (960 um); Rz and Cz retuned for the 5 mA margin
     - psrr, v3_psrr_hot_low at slow_cold and fast_hot with vdd 2.2, temp 125: 24.35 (unmet, pending: the boost's bias source leaves the EA's xmib 0.44 V at ss, 125 C) / 27.9 dB on the extracted core (27.4 dB at ss with the core's schematic); psrr_100k at slow_cold 26.1 dB on the extracted core after the EA's nb switch went to W 16 (it sat in weak inversion at 2.2 V, -40 C); records doc/attempts/psrr_100k.md
   * - V4
     - after a 10 us output short the regulator locked at 2.75 V with pg high; the short drew 75-104 mA
     - serious
     - pgc is "inside the window" (over-voltage side at 1.849 V, release 1.833 V); the boost is released on two samples of pgc high; the soft-start ramp is held within one |Vtp| of fb; a pass current limit (sense unit and clamp on vg)
     - short, v4_short_back (<= 25 us) and v4_short_pg (0 us) at tt and fast_hot: 0.80 / 0.31 us, 0 us; ilim, v4_ilim (>= 7 mA) and v4_ishort (<= 60 mA), every corner: 9.7-28.2 mA and 16.0-46.7 mA; pgov (then pgcmp), v4_ov_trip: 1.830-1.832 V; make test-rtl (one-sample pgc pulse)
   * - V5
     - power-good hysteresis grows with temperature: 16.3 mV at slow_cold, 27.6 mV at fast_hot, 27.4 mV at ss 125 C
     - moderate
     - a second native pair on a half-unit divider tap takes the tail while good: the hysteresis is a resistor ratio
     - pgcmp, v5_hyst_flat (18-28 mV, every corner) and v5_hyst_ss_hot (slow_cold at 125 C): 25.1-26.5 mV on the extracted core (23.1-23.9 mV on the schematic)
   * - V6
     - r7_vg_track had no maximum; junction areas low on the boost's follower and the comparator's inner strips; cells opened with long summaries
     - minor
     - r7_vg_track max +1 dB; areas from the fingers (the kit's models take pd and ps with the gate edge); cells rewritten to the house style
     - psrr, r7_vg_track; reading of cells/
   * - V7
     - the synthesised sequencer disagreed with its RTL in the macro (pass_en 7, 5, 3 edges after bias_en)
     - serious
     - cause found in the simulation set-up (see V0): with the flops resolved the macro reads bias_en at edge 2 and pass_en 3 edges later, as the RTL. The gate netlist (build/seq/nepra_seq.v) in Icarus with the kit's functional cell models gives the RTL's counts from every history tried: a normal start, and second starts after en was high 3 us, 8 us, and 8 us with pg on (bias_en edge 2, pass_en edge 5 each time); no RTL change was needed
     - make test-seq-spice; make test-gl (tests/seq_tb.sv on the netlist); the logic bench (logic_bench row); system pg_edge and boost_edge rows, tt
   * - W1
     - the over-voltage release (1.833 V nominal) sits inside the +-3% window: a part regulating near 1.84 V (about 2.5% at fast_hot by the dc mismatch spread) trips it on a load-release overshoot and never releases, so pg and boost_en drop after four cycles and the next step meets a held boost
     - serious
     - fixed: the over-voltage side only holds a pending boost release; once boost_en_h is high a parallel NMOS (xnob) ties the crossing's over-voltage leg, so vout above the trip no longer drops pgc (the under-voltage side still does)
     - pgov (a bench of its own, split from pgcmp): w1_ov_running (pgc stays above 0.9 vddl through 1.88 V with the boost running), v4_ov_trip with the boost held; tt: 1.000, 1.831 V (`signoff sim signoff/nepra.toml pgov --corner tt`, extracted core)
   * - W2
     - releasing an overload into light load drives vout toward vin: overload at fast_hot peaks at 2.92 V, above 1.9 V for 1.34 us (reviewer's run); tt 2.97 V (r4_peak); pgc high for 0.68 us on the way down, 0.32 us short of a second sample
     - serious
     - fixed: nepra_ovr pulls vg up while the pass is on and the boost held, from a native pair whose input is ovtap at DC and vout's fast rise 1:1 (200 kOhm, 1 pF); static trip 1.862-1.866 V; switched out while the boost runs (no Iq in regulation). A ~11 ns ring of the pull-up and the pass in the last ~50 ns of the release edge remains (vout 1.73-1.84 V at tt). The light-load short case is not run
     - overload, r4_peak: tt 1.847 V, fast_hot 1.810 V, slow_cold 1.818 V (``signoff sim signoff/nepra.toml overload --corner C``, extracted core); records doc/attempts/r4_peak.md
   * - W3
     - a short shorter than the pg filter leaves the boost's gates displaced with boost_en high (clamps dump charge one way): vout can sit ~1.74 V with pg high for the pseudo-resistor's time constant
     - moderate
     - fixed (see X6 and X1): a deep-dip comparator clears pg, boost_en and the pgc samples at once below vout ~1.33 V, and the boost stays precharged until pgc is seen again; a displacement guard in the boost resets gates displaced for ~5 us
     - short at ``--at tshort=2e-6`` (x6_short2_*), boost_dip (x1_dip_*), dip (x6_dip_*)
   * - W4
     - on a fast short edge at ss, -40 C the thin-oxide pull-down sees vx - gp of about 2.3 V for 0.1-0.3 us before the gp clamp (W 0.42) catches up
     - moderate
     - fixed: lvt clamps with the gate on vss on each coupled gate (xclp W 40, xcln W 16), drains on rp; vx - gp 1.766 / 1.902 / 1.573 V at tt / slow_cold / fast_hot, 1.934 V at ss, -40 C, vin 3.6 V (schematic)
     - boost_short, x6_vxgp_short (<= 1.95 V) at every corner
   * - W5
     - pg stays high for 5-6 us with vout at 0 (N_DROP = 4 plus the synchroniser); the plan says two cycles, the RTL header ~1.6 us
     - minor
     - the latency is stated in the datasheet (Sequencer: up to about 6 us); the RTL keeps N_DROP = 4, against the plan's two cycles, so that load-step dips of up to ~1.6 us leave pg alone (make test-rtl, logic bench)
     - make test-rtl (the four-cycle cases)
   * - W6
     - the precharge switches' charge at release (~1 fC each at vin 3.6 V) is stored as a DC error, ~0.3 uA into vg (~5 mV at vout) for tens of ms; dc and boost_bias start from .op and do not see it
     - minor
     - open: measured on the extracted core at 0.50 mV on the gates at vin 3.6 V (tt; ~40 nA into vg on the schematic); complementary halves on a delayed edge cancelled it on the schematic (12 nA) but read 1.2-3.6 mV extracted, by wiring coupling; not merged (doc/attempts/review_w6.md)
     - none yet (pending, review_w6); figures from a copy of the dc bench that prints the step
   * - W7
     - the pseudo-resistors' gate bias (pA set current into tens of fF) takes ms at 27 C to settle after enable, so at the boost's release (~15 us) the designed resistance exists only in .op; also why the transient fallback at slow_cold does not settle
     - minor
     - open: a kick drew through rn and rp; a preset of kq on kp while the boost is held settled the gates on their conducting side at tt and slow_cold, but extracted it needed the layout's quiet nets (core 52,180 um2, over the 0.05 mm2 budget) and bnp still blocked at fast_hot; not merged (doc/attempts/review_w7.md)
     - none yet (pending, review_w7); the dc bench's 5 ms enable transient reads vout after the gates have settled
   * - X1
     - the slow_cold load step (and the held-boost loop at 5 mA) measured on a regulator that was not regulating: ngspice's transient op left vout at 0.96 V, the boost's gates 20 / 9 mV above their replicas
     - serious
     - benches: loadstep, dc and the model's step enable after power-up in the sequencer's order and print vout and vg before the stimulus; loop, psrr and the datasheet benches take a .nodeset from a settle deck and fail on the transient fallback. system, short, ilim and pgcmp start from no supply as well (their operating points had needed the transient fallback; two system runs at slow_cold started from vout 0 V and 2.09 V). Circuit: the state is the boost's stored gate charge out-pulling the EA's 8 uA (a 2 us short left vout at 1.398 / 1.642 / 1.144 V at tt / slow_cold / fast_hot with boost_en held high); a displacement guard resets gates displaced for ~5 us, and the deep-dip response re-precharges the boost after any short
     - loadstep_op, loadstep_op_hot_low, loop_op, loop_held_op, psrr_op, model_op, ilim_op, dc_settled (every corner); boost_dip x1_dip_disp, x1_dip_op
   * - X2
     - three binding rows failed at legal conditions outside CI's three corners (undershoot at 125 C, 2.2 V; margin at ss, -40 C, 3.6 V; PSRR at ss, 125 C, 2.2 V)
     - serious
     - margin: Rz in p+ diffusion (rises ~25% over temperature): 46.07 deg at ss, -40 C, 3.6 V, 5 mA (extracted, this round); PSRR: the EA's ib_boost from its own L 4 branch and 2.3 pF on ib_boost: 30.35 dB at ss, 125 C, 2.2 V (extracted); undershoot: gp's coupling tripled, gn 27 x 27, but still ~262 mV at ss, 125 C with Cz 22 (Cz 20 met it at 249.76 mV and cost the 0.1 mA margin at ff, 125 C, 44.90 deg); doc/attempts/undershoot_hot_low.md, phase_margin_cold_high.md, psrr_100k.md
     - locked undershoot_hot_low (pending), phase_margin_cold_high, psrr_100k_hot_low
   * - X3
     - the boost's bias rested on one absolute poly resistor; the pseudo-resistors' pA set current was not set by its ratio
     - serious
     - a native diode (W 1 / L 11) in place of xrb: xmib keeps 0.551 V against 0.359 V at ss, 125 C, 2.2 V; a unit-ratio chain of W 1 units, 2.6 / 2.0 / 4.2 pA at tt / ss / ff, 27 C; resistance 21-41 GOhm at 27 C and -40 C, 8-12 MOhm at 125 C (table in the design notes); the crossings with low and high sheet were not rerun
     - boost_bias (r8, r9, boost_bias_leakage), boost_gmin (v2_gmin) at every corner; crossings pending
   * - X4
     - nepra_ovr's input x had no DC path while the boost runs; the EA's d1 floated in shutdown; the DC top left nepra_ovr out
     - serious
     - 1 MOhm from ovtap to rx beside the switches; xmm1o pulls d1 to vss with the bias off; nepra_ovr back in benches/ana_sch.spice: v2_gmin 0.026 mV at slow_cold (0.127 mV with the final boost, schematic)
     - boost_gmin v2_gmin, boost_bias, r8, r9 on the product's top
   * - X5
     - logic levels judged against the signal's own extremes: a dead comparator passed pg_rising and pg_hysteresis
     - serious
     - thresholds from vddl with a full swing required; an expected drop that does not come fails; every column required; each rail's current on its own; a test per rule (dead pgc, half swing, dead pg, missing gate2 columns, rails of opposite sign, pg stuck low)
     - make test (tests/meas.test.tcl, 153 cases)
   * - X6
     - thin-oxide gate stress on a short, and a short shorter than the pg filter left pg high with vout at 0
     - serious
     - lvt gate clamps (W4 row); a deep-dip comparator (51/57 tap against vref, trip 1.327-1.328 V falling, 47-74 ns from a 10 ns edge) clears pg, boost_en and the pgc samples unfiltered; 2 us short at tt and slow_cold after pg: pg and boost_en never high out of the window, back in 0.58 / 5.41 us, peak 1.795 / 1.793 V (extracted core of the previous layout with the deep dip)
     - boost_short x6_vxgp_short; dip x6_dip_*; short x6_short*, x6_short2_*, v4_short_*
   * - X7
     - CI took 37 minutes for a new user
     - moderate
     - the dc bench reads vout after a 150 us enable from power-up (no 5 ms run), benches ordered longest first, make test beside the sign-off runs; the system bench steps small only on the schematic core (10 min a run alone) and not on the extracted one (3.6 min)
     - the whole CI on a clean clone, timed in the README
   * - X8
     - smaller items: r12 at tt only; ideal enables; ilim held the boost; v5_hyst_flat on the nominal run only
     - minor
     - r12 rows at every corner; enables through 1 kOhm with 5 ns edges; ilim releases boost_en as the sequencer would; v5_hyst_flat over the 30 samples, which then missed (23.1-31.1 mV) and was met by moving the falling tap to 40.45/57 (19.2-25.0 mV, schematic)
     - system r12_*, ilim, pgcmp v5_hyst_flat (30 samples, every corner)
   * - Y1
     - the locked start-up, Iq and post-pg step rows were unread with the new boost (system and stepsys did not finish on the schematic core)
     - moderate
     - the system bench on the extracted core: 3.6 min a run at tt (10 min on the schematic core, whose nodes carry no wiring capacitance); its rows are read in the whole CI run
     - system and stepsys rows, every corner, in CI
   * - Y2
     - vout sinks about 36 uA with en low when backdriven to 2.0 V (tt, schematic); the divider and load explain ~6 uA
     - minor
     - open, not analysed
     - none yet (pending, review_y2)
   * - Y3
     - the guard's downward comparator at ff, 125 C, 2.2 V, 5 mA: the gates sit 4.8-5.5 mV under their replicas against a ~15 mV threshold, with 3-sigma offset up to ~7 mV from a separate deck
     - minor
     - open: no mismatch row yet that the guard's flags stay low at DC
     - none yet (pending, review_y3)
   * - Y4
     - margins without rows: the guard's timer drops 0.33-0.36 V per legal burst against a trip near |Vtp|; a 0.1 to 5 mA step at ff, 125 C, 2.2 V leaves 89 mV above the deep-dip trip
     - minor
     - open: no row on the timer's drop; the dip margin is noted here
     - none yet (pending, review_y4)
   * - Z1
     - each rising enable lifted the deep-dip node to 2.42 V on 1.8 V gates
     - serious
     - dpn and pgn between vddl tracks and columns
     - system z1_lv_stress: 1.910 / 1.699 / 2.068 V, fast_hot pending
