PYTHON ?= python3
BUILD := build
CONFIG := signoff/sar_adc.toml

.PHONY: all rtl tables budget stimulus test run signoff clean

all: rtl

# CONTROL FOR THE TRANSISTOR BENCHES
rtl: $(BUILD)/sar_ctrl_cosim.vvp

$(BUILD)/sar_ctrl_cosim.vvp: rtl/sar_ctrl.sv bench/sar_ctrl_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $^

# SIZING DATA
tables:
	$(PYTHON) python/jarasyncsar/tables.py --out $(BUILD)/tables
	$(PYTHON) python/jarasyncsar/budget.py --tables $(BUILD)/tables

budget:
	$(PYTHON) python/jarasyncsar/budget.py --tables $(BUILD)/tables

# GENERATED STIMULUS
stimulus:
	$(PYTHON) python/jarasyncsar/levels.py --out bench

# TESTS AND RUNS
test:
	cd python && $(PYTHON) -m pytest -q tests

run: rtl
	signoff sim $(CONFIG) dc_levels --corner tt
	@cat $(BUILD)/signoff/sar_adc.sim.dc_levels/spec/dc_levels/tt/codes.txt

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
