# NEPRA build. Run from the repo root.
# yosys-abc can hang with a long TMPDIR.
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS    ?= yosys
TCLSH    ?= tclsh
IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

SEQ_BUILD := build/seq

.PHONY: all seq test-rtl test-gl test-reset test-seq-spice clean-seq
all: seq

# sequencer (nepra_seq)
seq: $(SEQ_BUILD)/nepra_seq.spice

$(SEQ_BUILD)/nepra_seq.v: rtl/nepra_seq.sv scripts/synth_seq.tcl
	@mkdir -p $(SEQ_BUILD)
	$(YOSYS) -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl

$(SEQ_BUILD)/nepra_seq.spice: $(SEQ_BUILD)/nepra_seq.v scripts/seq_spice.tcl
	$(TCLSH) scripts/seq_spice.tcl $< $@

test-rtl: tests/seq_tb.sv rtl/nepra_seq.sv
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(SEQ_BUILD)/seq_tb.vvp tests/seq_tb.sv rtl/nepra_seq.sv
	$(VVP) -n $(SEQ_BUILD)/seq_tb.vvp

# the kit's Verilog cell models, functional, 1 ns a cell
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GL_CELLS   := -DFUNCTIONAL -DUNIT_DELAY=\#1 $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v

test-gl: tests/seq_tb.sv $(SEQ_BUILD)/nepra_seq.v
	$(IVERILOG) -g2012 -Wno-timescale -o $(SEQ_BUILD)/seq_tb_gl.vvp tests/seq_tb.sv $(SEQ_BUILD)/nepra_seq.v $(GL_CELLS)
	$(VVP) -n $(SEQ_BUILD)/seq_tb_gl.vvp

test-reset: tests/seq_reset_tb.sv rtl/nepra_seq.sv $(SEQ_BUILD)/nepra_seq.v
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(SEQ_BUILD)/reset_rtl.vvp tests/seq_reset_tb.sv rtl/nepra_seq.sv
	$(VVP) -n $(SEQ_BUILD)/reset_rtl.vvp
	$(IVERILOG) -g2012 -Wno-timescale -o $(SEQ_BUILD)/reset_gl.vvp tests/seq_reset_tb.sv $(SEQ_BUILD)/nepra_seq.v $(GL_CELLS)
	$(VVP) -n $(SEQ_BUILD)/reset_gl.vvp

test-seq-spice: $(SEQ_BUILD)/nepra_seq.spice tests/seq_spice.spice
	$(NGSPICE) -b tests/seq_spice.spice -o $(SEQ_BUILD)/seq_spice.log
	@grep -E '^[a-z_]+ = ' $(SEQ_BUILD)/seq_spice.log
	@grep -q '^seq_spice_check = PASS' $(SEQ_BUILD)/seq_spice.log

clean-seq:
	rm -rf $(SEQ_BUILD)

# make logic  the logic bench: the RTL and the netlist around the model (Verilator),
#             seq_tb and the reset test (Icarus, RTL and netlist); build/logic
# make flow   nepra_seq through the stock OpenROAD flow, slow and fast, 5% derate;
#             build/flow (ORFS under FLOW_HOME)
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: logic flow
logic: $(SEQ_BUILD)/nepra_seq.v
	$(TCLSH) scripts/logic_bench.tcl

flow:
	$(TCLSH) flow/flow.tcl

# core layout (one Magic script; GDS under build/, never committed)
MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: build/layout/nepra_core.gds

build/layout/nepra_core.gds: layout/nepra_core.tcl cells/nepra_core.spice cells/nepra_ea.spice cells/nepra_boost.spice cells/nepra_pgcmp.spice
	rm -rf build/layout
	@mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/nepra_core.tcl < /dev/null > build/layout.log 2>&1
	@grep '^nepra_core' build/layout.log
	@test -s $@ || { tail -20 build/layout.log; echo "layout: no GDS written"; exit 1; }

layout-png: doc/nepra_core.png

doc/nepra_core.png: build/layout/nepra_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# tests, main job, CI
# make test   the project's own tests: measurement code, sequencer RTL and gate netlist,
#             its reset test, sequencer netlist at transistor level, model parameter file
# make tt     the main job: build, run every bench at the typical corner through
#             signoff sim, write doc/results-tt.md (generated; see scripts/results.tcl).
#             A missed row is a result (its status is in the table); a bench that
#             gives no row or leaves one unmeasured fails the target.
# make check  what CI runs: make test beside signoff run on each configuration, then
#             print signoff/pending
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := dc loadstep loop psrr boost_bias boost_gmin ilim pgcmp system shdn vinramp novin overload stepsys short

.PHONY: test tt check test-meas
test: test-meas test-rtl test-gl test-reset test-seq-spice test-model

test-meas:
	$(TCLSH) tests/run.tcl

tt: seq layout
	@mkdir -p build/tt
	@: > build/tt/runs.txt
	@for b in $(TT_BENCHES); do \
	  echo "== $$b"; \
	  cmd="signoff sim signoff/nepra.toml $$b --corner tt"; \
	  $$cmd --out build/tt/$$b > build/tt/$$b.txt 2>&1 || true; \
	  printf '%s\t%s\n' build/tt/$$b "$$cmd" >> build/tt/runs.txt; \
	  grep -E '^row ' build/tt/$$b.txt || { cat build/tt/$$b.txt; echo "tt: bench $$b gave no row"; exit 1; }; \
	  if grep -q 'not measured' build/tt/$$b.txt; then cat build/tt/$$b.txt; echo "tt: bench $$b left a row unmeasured"; exit 1; fi; \
	done
	$(TCLSH) scripts/results.tcl tt build/tt/runs.txt doc/results-tt.md

# make crossings  each block's shortest bench once at the crossings, outside CI; writes
#                 doc/crossings-table.md (generated). An entry is name:corner:--at:benches.
CROSS_BENCHES := dc,loadstep,boost_bias,loop,psrr,pgcmp
CROSSINGS := ss_hot_low:slow_cold:temp=125:$(CROSS_BENCHES) \
             ff_hot_low:fast_hot:vdd=2.2:$(CROSS_BENCHES) \
             ss_cold_high:slow_cold:vdd=3.6:$(CROSS_BENCHES),system \
             ss_rclow:ss_rclow::$(CROSS_BENCHES) \
             ff_rchigh:ff_rchigh::$(CROSS_BENCHES)

.PHONY: crossings
crossings: seq layout
	@mkdir -p build/crossings
	@for x in $(CROSSINGS); do \
	  ( name=$${x%%:*}; r=$${x#*:}; corner=$${r%%:*}; r=$${r#*:}; at=$${r%%:*}; bl=$${r#*:}; \
	    : > build/crossings/$$name.runs; \
	    for b in $$(echo $$bl | tr ',' ' '); do \
	      cmd="signoff sim scripts/crossings.toml $$b --corner $$corner$${at:+ --at $$at} --samples 0"; \
	      $$cmd -j 2 --out build/crossings/$$name.$$b > build/crossings/$$name.$$b.txt 2>&1 || true; \
	      printf '%s\t%s\n' build/crossings/$$name.$$b "$$cmd" >> build/crossings/$$name.runs; \
	      echo "== $$name $$b: $$cmd"; grep -E '^row ' build/crossings/$$name.$$b.txt || echo "crossings: $$name $$b gave no row"; \
	    done ) & \
	done; wait
	@for x in $(CROSSINGS); do cat build/crossings/$${x%%:*}.runs; done > build/crossings/runs.txt
	$(TCLSH) scripts/results.tcl crossings build/crossings/runs.txt doc/crossings-table.md

# the configurations run side by side, each into its own log, printed in turn
check: seq layout model
	@mkdir -p build/check; status=0; pids=""; \
	( $(MAKE) --no-print-directory test > build/check/test.log 2>&1; echo $$? > build/check/test.rc ) & pids="$$!"; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/check/$$n.log 2>&1; echo $$? > build/check/$$n.rc ) & pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	echo "== make test"; cat build/check/test.log; \
	[ "$$(cat build/check/test.rc 2>/dev/null)" = 0 ] || status=1; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/check/$$n.log; \
	  [ "$$(cat build/check/$$n.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# real-number model (Verilator): the step bench, build/model/nepra_step
VERILATOR ?= verilator
MODEL_BUILD := build/model

.PHONY: model
model: $(MODEL_BUILD)/nepra_step

$(MODEL_BUILD)/nepra_step: model/nepra.sv model/nepra_step_tb.sv
	@mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --binary --timing -O2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-ASSIGNEQEXPR -Wno-VARHIDDEN -Wno-BLKSEQ \
	  --top-module nepra_step_tb -Mdir $(MODEL_BUILD)/obj -o nepra_step \
	  model/nepra_step_tb.sv model/nepra.sv > $(MODEL_BUILD)/verilator.log 2>&1 \
	  || { tail -30 $(MODEL_BUILD)/verilator.log; exit 1; }
	cp $(MODEL_BUILD)/obj/nepra_step $@

# the parameter file: a good one runs, an unknown name, a garbled value or a bad index stops the model
.PHONY: test-model
test-model: $(MODEL_BUILD)/nepra_step
	$(MODEL_BUILD)/nepra_step +nepra_params=tests/cases/model_params_ok.txt +out=$(MODEL_BUILD)/ok.dat > $(MODEL_BUILD)/ok.log 2>&1
	@test -s $(MODEL_BUILD)/ok.dat
	@for c in unknown garbled badindex; do \
	  if $(MODEL_BUILD)/nepra_step +nepra_params=tests/cases/model_params_$$c.txt +out=$(MODEL_BUILD)/$$c.dat > $(MODEL_BUILD)/$$c.log 2>&1; then \
	    echo "test-model: the model ran on tests/cases/model_params_$$c.txt"; exit 1; \
	  fi; \
	  grep -q 'nepra_model: parameter file line 2' $(MODEL_BUILD)/$$c.log || { cat $(MODEL_BUILD)/$$c.log; exit 1; }; \
	  echo "test-model: $$c stops the model"; \
	done

# make datasheet  outside CI: the datasheet's own benches (scripts/datasheet.toml) at
#                 tt, slow_cold and fast_hot, the plot runs at tt (PSRR at all three),
#                 the plots (doc/*.png, gnuplot) and the tables of doc/datasheet.md
#                 (scripts/datasheet.tcl), from those runs and from the report of the
#                 last whole signoff run of signoff/nepra.toml (make check; DS_REPORT
#                 names another). Two lanes of one simulation each. A run that reports a
#                 failure, a missing figure or a missing report fails the target (a
#                 missed row is a result).
DS_REPORT ?= build/signoff/nepra/report.json
DS_LABEL  ?= $(DS_REPORT)
DS        := build/datasheet
DS_SIM    := signoff sim scripts/datasheet.toml
DS_LANE_A := system:system:--corner tt --at iload=5e-3;loop:loop:--corner tt --at iload=1e-4,5e-3;psrr:psrr:--corner tt,slow_cold,fast_hot --at iload=5e-3
DS_LANE_B := benches:reg dropout noise zout:--corner tt,slow_cold,fast_hot;loadstep:loadstep:--corner tt;loadstep_held:loadstep:--corner tt --at boost=0
DS_BAD    := not measured|exited with|found nothing|ngspice:|timed out|[Ee]rror

.PHONY: datasheet datasheet-tools datasheet-runs datasheet-plots
datasheet: datasheet-plots
	$(TCLSH) scripts/datasheet.tcl $(DS_REPORT) "$(DS_LABEL)" $(DS) doc/datasheet.md

datasheet-tools:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	@echo 'package require json' | $(TCLSH) >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcllib; }
	@command -v gnuplot >/dev/null 2>&1 || { echo "datasheet: gnuplot is missing"; exit 1; }

# one lane: entries name:benches:options (; between entries), one after another, one core
define ds_lane
	echo '$(1)' | tr ';' '\n' | while IFS=: read -r name benches opts; do \
	  cmd="$(DS_SIM) $$benches $$opts -j 1 --out $(DS)/$$name"; \
	  echo "== $$cmd"; \
	  $$cmd > $(DS)/$$name.txt 2>&1; \
	  echo "$$cmd" > $(DS)/$$name/command.txt; \
	  if grep -E '$(DS_BAD)' $(DS)/$$name.txt; then echo "datasheet: $$name failed (see $(DS)/$$name.txt)"; exit 1; fi; \
	done
endef

datasheet-runs: seq layout datasheet-tools
	@test -f $(DS_REPORT) || { echo "datasheet: $(DS_REPORT) is missing: run the whole signoff run of signoff/nepra.toml (make check) first"; exit 1; }
	@mkdir -p $(DS)
	@( $(call ds_lane,$(DS_LANE_A)) ) & a=$$!; \
	 ( $(call ds_lane,$(DS_LANE_B)) ); b=$$?; wait $$a; a=$$?; \
	 [ $$a -eq 0 ] && [ $$b -eq 0 ] || { echo "datasheet: a run failed"; exit 1; }

datasheet-plots: datasheet-runs
	$(TCLSH) scripts/plotdata.tcl loop $(DS)/loop/spec/loop/tt_iload_0.0001 $(DS)/loop_01ma.dat
	$(TCLSH) scripts/plotdata.tcl loop $(DS)/loop/spec/loop/tt_iload_0.005 $(DS)/loop_5ma.dat
	for c in tt slow_cold fast_hot; do \
	  $(TCLSH) scripts/plotdata.tcl psrr $(DS)/psrr/spec/psrr/$${c}_iload_0.005 $(DS)/psrr_$$c.dat || exit 1; \
	done
	gnuplot -e "act='$(DS)/loadstep/spec/loadstep/tt/loadstep.dat'; held='$(DS)/loadstep_held/spec/loadstep/tt_boost_0.0/loadstep.dat'; out='doc/loadstep.png'" scripts/plot/loadstep.gp
	gnuplot -e "light='$(DS)/loop_01ma.dat'; heavy='$(DS)/loop_5ma.dat'; out='doc/loop.png'" scripts/plot/loop.gp
	gnuplot -e "tt='$(DS)/psrr_tt.dat'; sc='$(DS)/psrr_slow_cold.dat'; fh='$(DS)/psrr_fast_hot.dat'; out='doc/psrr.png'" scripts/plot/psrr.gp
	gnuplot -e "sys='$(DS)/system/spec/system/tt_iload_0.005/system.dat'; out='doc/startup.png'" scripts/plot/startup.gp
	gnuplot -e "z='$(DS)/benches/spec/zout/tt/zout.dat'; out='doc/zout.png'" scripts/plot/zout.gp
	gnuplot -e "n='$(DS)/benches/spec/noise/tt/noise.dat'; out='doc/noise.png'" scripts/plot/noise.gp
