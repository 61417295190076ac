# Column build and logic checks

BUILD := build
RTL   := rtl/column_logic.sv

.PHONY: cosim logic clean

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
