PYTHON ?= python3
BUILD := build
CONFIG := signoff/sar_adc.toml

.PHONY: all setup rtl tables budget stimulus stimulus-check test run signoff check clean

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

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r python/requirements.txt

run: setup rtl
	signoff sim $(CONFIG) dc_levels --corner tt
	@cat $(BUILD)/signoff/sar_adc.sim.dc_levels/spec/dc_levels/tt/codes.txt

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# CONTINUOUS INTEGRATION
check: rtl tables stimulus-check
	cd python && $(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "== signoff/pending =="; cat signoff/pending; exit $$status

stimulus-check:
	@$(PYTHON) python/jarasyncsar/levels.py --out $(BUILD)/stimulus_check
	@for file in $(BUILD)/stimulus_check/*.spice; do cmp -s $$file bench/$$(basename $$file) || { echo "bench/$$(basename $$file) is stale: make stimulus"; exit 1; }; done
