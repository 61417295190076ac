# Column build and logic checks

BUILD := build
RTL   := rtl/column_logic.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all row test tcl logic cosim signoff crossings clean flow model-test

all: cosim

# Main job: a dark and a mid-scale high-gain row at typical, with their codes.
# The conversion bench simulates the extracted core, so the layout comes first.
row: cosim layout
	signoff sim signoff/column.toml conversion --corner tt --out $(BUILD)/row

# Everything that CI runs; signoff's verdict is its last line for each configuration
test: cosim
	@pass=0; fail=0; \
	for step in tcl logic layout-check signoff; do \
	    if $(MAKE) --no-print-directory $$step; then pass=$$((pass + 1)); \
	    else fail=$$((fail + 1)); echo "test: $$step failed"; fi; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "test: $$pass passed, $$fail failed"; \
	[ $$fail -eq 0 ]

tcl:
	tclsh tests/measure.test
	tclsh tests/mismatch.test
	tclsh tests/flow.test
	tclsh tests/code_density.test
	tclsh tests/yield.test
	tclsh tests/plots.test
	$(MAKE) --no-print-directory model-test

# Tests of the model's parameter fit
model-test:
	tclsh tests/model_fit.test

signoff: cosim layout dnl-bin
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

cosim: $(BUILD)/column_cosim.vvp

# The wrapper goes first so that its timescale covers the logic too
$(BUILD)/column_cosim.vvp: benches/column_cosim.sv $(RTL)
	@mkdir -p $(BUILD)
	@echo "iverilog: $@"
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/column_cosim.sv $(RTL)

# Logic bench around the model. It is compiled on every run, so that a
# patched copy of the RTL is always the one simulated.
MODEL        := model/column_model.sv
LOGIC_BENCH  := tests/logic/column_logic_tb.sv
LOGIC_PARAMS ?= tests/cases/model_tt.params
ROUTED       := $(BUILD)/flow/results/ihp-sg13g2/column_logic/base/6_final.v
STDCELLS      = $(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v

.PHONY: logic-gates logic-slips dnl-bin

logic:
	@mkdir -p $(BUILD)/logic
	@test -f $(LOGIC_PARAMS) || { echo "logic: no model parameters at $(LOGIC_PARAMS)"; exit 1; }
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/logic/column_logic_tb.vvp $(LOGIC_BENCH) $(MODEL) $(RTL)
	vvp -n $(BUILD)/logic/column_logic_tb.vvp +model_params=$(LOGIC_PARAMS)

# The same bench on the flow's routed netlist with the kit's cell models, at
# zero delay. It needs make flow first and is not part of make test.
logic-gates:
	@test -f $(ROUTED) || { echo "logic-gates: no routed netlist at $(ROUTED), run make flow first"; exit 1; }
	@mkdir -p $(BUILD)/logic-gates
	iverilog -g2012 -Wno-timescale -o $(BUILD)/logic-gates/column_logic_tb.vvp \
	    $(LOGIC_BENCH) $(MODEL) $(ROUTED) $(STDCELLS) > $(BUILD)/logic-gates/compile.log 2>&1 \
	    || { cat $(BUILD)/logic-gates/compile.log; exit 1; }
	vvp -n $(BUILD)/logic-gates/column_logic_tb.vvp +model_params=$(LOGIC_PARAMS)

# Each slip in tests/logic/slips, patched into a copy of the RTL, must fail the bench
logic-slips:
	bash tests/logic/slips.sh $(LOGIC_PARAMS)

# Verilated model and logic for the code-density bench, built once before the
# corners run it, with Verilator's default compiler flags.
DNL_BIN := $(BUILD)/dnl/Vdnl_top

dnl-bin: $(DNL_BIN)

$(DNL_BIN): model/dnl_top.sv model/dnl_main.cpp $(MODEL) $(RTL)
	@mkdir -p $(BUILD)/dnl
	verilator --cc --exe --build -j 2 --top-module dnl_top -Mdir $(BUILD)/dnl -o Vdnl_top \
	    model/dnl_top.sv $(MODEL) $(RTL) model/dnl_main.cpp

clean:
	rm -f $(BUILD)/column_cosim.vvp
	rm -rf $(BUILD)/logic $(BUILD)/logic-gates $(BUILD)/logic-slips $(BUILD)/dnl

# Logic through the kit's stock OpenROAD flow, in build/flow
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

flow:
	tclsh flow/column_logic.tcl

# Block benches at the crossings of the supply, temperature and passive ranges
crossings: cosim
	tclsh scripts/crossings.tcl 4

# Core layout, drawn by Magic from layout/core.tcl
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null

# Own layout rules (LU.b, wide-metal spacing and paired cuts): their tests, then the core
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: layout-check layout-view

layout-check: layout
	$(LAYOUT_PYTHON) tests/layout_rules_test.py
	$(LAYOUT_PYTHON) layout/rules.py --labelled $(BUILD)/layout/core.gds

# Picture of the core for the documents
layout-view: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$(BUILD)/layout/core.gds -rd png=doc/core-layout.png -r layout/view.py

# Column mismatch: 300 fpn samples at the worst corner of the 30-sample runs, and decomposition cases
MISMATCH_CORNER  ?= ss_cold
MISMATCH_SAMPLES ?= 300
MISMATCH_JOBS    ?= 3
MISMATCH_OUT     ?= $(BUILD)/mismatch/fpn-$(MISMATCH_CORNER)-$(MISMATCH_SAMPLES)
MISMATCH_REPORT  ?= doc/mismatch-$(MISMATCH_SAMPLES).txt
MISMATCH_RUN      = signoff sim signoff/column.toml fpn --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS)
MISMATCH_CASE    ?= transistors

.PHONY: mismatch mismatch-case mismatch-test

# A missed row still gets its report, so signoff's exit status is only printed here
mismatch: cosim mismatch-test
	@mkdir -p $(BUILD)/mismatch
	( $(MISMATCH_RUN) --out $(MISMATCH_OUT) 2>&1 || echo "mismatch: signoff sim exited with status $$?" ) | tee $(MISMATCH_OUT).log
	tclsh scripts/mismatch_report.tcl $(MISMATCH_OUT) $(MISMATCH_OUT).log $(MISMATCH_CORNER) $(MISMATCH_SAMPLES) "$(MISMATCH_RUN)" > $(MISMATCH_REPORT).new
	mv $(MISMATCH_REPORT).new $(MISMATCH_REPORT)
	cat $(MISMATCH_REPORT)

# One case of doc/mismatch.md, for example: make mismatch-case MISMATCH_CASE=colamp MISMATCH_CORNER=tt
mismatch-case: cosim
	tclsh scripts/mismatch_case.tcl $(MISMATCH_CASE)
	signoff sim build/mismatch/$(MISMATCH_CASE)/column.toml fpn --corner $(MISMATCH_CORNER) --samples 30 -j $(MISMATCH_JOBS) --out $(BUILD)/mismatch/fpn-$(MISMATCH_CASE)-$(MISMATCH_CORNER)

mismatch-test:
	tclsh tests/mismatch.test

# Column yield from the committed mismatch records
YIELD_RECORDS ?= doc/mismatch-30.txt doc/mismatch-300.txt

.PHONY: yield plots

yield:
	tclsh scripts/yield.tcl $(YIELD_RECORDS)

# Datasheet plots in doc/plots, by default from the run folders that
# signoff run signoff/column.toml leaves; give other folders to redraw from them
PLOT_RUNS      ?= $(BUILD)/signoff/column/spec
PLOT_LINEARITY ?= $(foreach corner,tt ss_cold ss_hot ff_hot,$(PLOT_RUNS)/linearity/$(corner))
PLOT_ROWS      ?= $(PLOT_RUNS)/linearity/tt $(PLOT_RUNS)/gain_ratio/tt $(PLOT_RUNS)/history/tt
PLOT_AGREEMENT ?= $(PLOT_RUNS)/model/tt
PLOT_TRANSFER  ?= $(PLOT_RUNS)/model_gain/tt
PLOT_HISTOGRAM ?= $(PLOT_RUNS)/model_dnl/tt

plots:
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	tclsh scripts/plots.tcl --out doc/plots --records "$(YIELD_RECORDS)" --linearity "$(PLOT_LINEARITY)" \
	    --rows "$(PLOT_ROWS)" --agreement "$(PLOT_AGREEMENT)" --transfer "$(PLOT_TRANSFER)" --histogram "$(PLOT_HISTOGRAM)"
