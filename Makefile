# Column build and logic checks

BUILD := build
RTL   := rtl/column_logic.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all row test tcl logic cosim signoff crossings clean

all: cosim

# Main job: a dark and a mid-scale high-gain row at typical, with their codes
row: cosim
	signoff sim signoff/column.toml conversion --corner tt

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

signoff: cosim layout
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

$(BUILD)/column_logic_tb.vvp: tests/logic/column_logic_tb.sv $(RTL)
	@mkdir -p $(BUILD)
	@echo "iverilog: $@"
	iverilog -g2012 -Wall -Wno-timescale -o $@ tests/logic/column_logic_tb.sv $(RTL)

logic: $(BUILD)/column_logic_tb.vvp
	vvp -n $<

clean:
	rm -f $(BUILD)/column_cosim.vvp $(BUILD)/column_logic_tb.vvp

# Block benches at the crossings of the supply, temperature and passive ranges
crossings: cosim
	tclsh scripts/crossings.tcl 4

# Core layout, drawn by Magic from layout/core.tcl
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null

# Own layout rules (LU.b and wide-metal spacing): their tests, then the core
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: layout-check layout-view

layout-check: layout
	$(LAYOUT_PYTHON) tests/layout_rules_test.py
	$(LAYOUT_PYTHON) layout/rules.py $(BUILD)/layout/core.gds

# Picture of the core for the documents
layout-view: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$(BUILD)/layout/core.gds -rd png=doc/core-layout.png -r layout/view.py
