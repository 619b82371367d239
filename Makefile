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
# make check  what CI runs: make test, then signoff run on each configuration, then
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

check: seq layout model test
	@status=0; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# --- real-number model (Verilator): the step bench, build/model/nepra_step ---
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
