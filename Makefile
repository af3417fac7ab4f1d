PYTHON ?= python3
BUILD := build
CONFIG := signoff/sar_adc.toml

.PHONY: all setup rtl layout pictures tables budget stimulus stimulus-check test run signoff check clean crossings control flow fft plots energy

all: rtl

# CONTROL FOR THE TRANSISTOR BENCHES
rtl: $(BUILD)/sar_ctrl_cosim.vvp

$(BUILD)/sar_ctrl_cosim.vvp: rtl/sar_ctrl.sv bench/sar_ctrl_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ -s sar_ctrl_cosim $^

# CONTROL LOGIC
# The self-checking testbench around the model and the reset test, in Icarus.
control:
	tb/run.sh sar_ctrl_tb
	tb/run.sh sar_ctrl_reset_tb

# The stock OpenROAD flow of the control and OpenSTA at the slow and fast corners,
# in build/control/flow.
flow:
	flow/run.sh

# CORE LAYOUT
# One Magic session draws both cells. Magic writes its .mag cells into the
# current folder, so it runs inside build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := $(BUILD)/layout/sar_comparator.gds $(BUILD)/layout/sar_sequencer.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $(LAYOUT_GDS)
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null > core.log 2>&1 || { tail -20 core.log; exit 1; }
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "layout: $$gds was not written"; tail -20 $(BUILD)/layout/core.log; exit 1; }; done

# Pictures of the two cells in doc/, from the GDS just built (klayout's own renderer).
pictures: layout
	for cell in sar_comparator sar_sequencer; do \
	  klayout -zz -r layout/snapshot.py -rd gds=$(BUILD)/layout/$$cell.gds -rd png=doc/$$cell.png -rd width=500 -rd height=900 || exit 1; \
	done

# SIZING DATA
tables:
	$(PYTHON) python/jarasyncsar/tables.py --out $(BUILD)/tables
	$(PYTHON) python/jarasyncsar/budget.py --tables $(BUILD)/tables

budget:
	$(PYTHON) python/jarasyncsar/budget.py --tables $(BUILD)/tables

# GENERATED STIMULUS
stimulus:
	$(PYTHON) python/jarasyncsar/levels.py --out bench
	$(PYTHON) python/jarasyncsar/fft_stimulus.py --out bench

# TESTS AND RUNS
test:
	cd python && $(PYTHON) -m pytest -q tests

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r python/requirements.txt

# The whole converter at typical on the 32 DC levels, then the model on the same levels.
# The run goes on in the background, and each conversion is shown as the control
# reports it.
RUN := $(BUILD)/run
RUN_FOLDER := $(RUN)/spec/dc_levels/tt

run: setup rtl layout
	@rm -rf $(RUN) && mkdir -p $(RUN)
	@echo "run: whole converter at tt, 32 DC levels (signoff sim $(CONFIG) dc_levels --corner tt --out $(RUN))"
	@signoff sim $(CONFIG) dc_levels --corner tt --out $(RUN) > $(RUN).log 2>&1 & run=$$!; \
	tail -n +1 -F --pid=$$run $(RUN_FOLDER)/dc_levels.log 2>/dev/null | grep --line-buffered '^conversion'; \
	wait $$run; status=$$?; \
	if [ -f $(RUN_FOLDER)/codes.txt ]; then \
	  echo; $(PYTHON) python/jarasyncsar/dc_levels.py --table --log $(RUN_FOLDER)/codes.txt || status=1; \
	fi; \
	echo; grep '^row ' $(RUN).log || status=1; \
	if grep '^row ' $(RUN).log | grep -v -q '^row [a-z_]*, met'; then status=1; fi; \
	if [ $$status -ne 0 ]; then tail -5 $(RUN).log; echo "run: failed, see $(RUN).log"; fi; \
	exit $$status

signoff: rtl layout
	signoff run $(CONFIG)

# CORNER CROSSINGS
# Each block's shortest bench once at every crossing; logs and the table of
# doc/crossings.rst are left in build/crossings.
crossings:
	$(PYTHON) python/jarasyncsar/crossings.py run --out $(BUILD)/crossings; status=$$?; \
	$(PYTHON) python/jarasyncsar/crossings.py table --out $(BUILD)/crossings > $(BUILD)/crossings/table.rst && cat $(BUILD)/crossings/table.rst; \
	exit $$(( status || $$? ))

# INTERLEAVED TRANSISTOR RECORD
# Eight runs of the whole converter at one corner (make fft CORNER=ff), each 16
# conversions of one phase of a coherent near-Nyquist sine, interleaved into one
# 128-point record. It gates nothing: the figures and any failure are left in
# build/fft/CORNER.
FFT_JOBS ?= 2
CORNER ?= tt
FFT := $(BUILD)/fft/$(CORNER)

fft: rtl layout
	@mkdir -p $(FFT)
	signoff sim $(CONFIG) fft_record --corner $(CORNER) --at phase=0,1,2,3,4,5,6,7 -j $(FFT_JOBS) --out $(FFT)/runs; status=$$?; \
	$(PYTHON) python/jarasyncsar/fft.py record $(FFT)/runs/spec/fft_record/$(CORNER)_phase_* --out $(FFT) > $(FFT)/figures.txt; record=$$?; \
	cat $(FFT)/figures.txt; exit $$(( status || record ))

# SWITCHED-CAPACITANCE COUNT
# Each net of the extracted comparator and sequencer, its capacitance times its swings
# in the metered whole converter at tt, grouped and set beside each block's supply power.
energy: rtl layout
	signoff sim $(CONFIG) energy --corner tt --out $(BUILD)/energy
	@cat $(BUILD)/energy/spec/energy/tt/energy_table.txt

# DATASHEET PLOTS
# Small PNGs in doc/, each from the runs named below: dac_weights at tt, ss and ff and
# one conversion at ss (a few block decks and three conversions, run here), the model's
# sine record at tt (run here) and make fft's record (not rerun here).
PLOTS := $(BUILD)/plots
MODEL_RECORD ?= $(PLOTS)/model/spec/model/tt/record.txt
MODEL_SAMPLES ?= 8192

plots: rtl layout
	signoff sim $(CONFIG) dac_weights --corner tt,ss,ff --samples 0 -j 2 --out $(PLOTS)/dac_weights
	signoff sim $(CONFIG) waveforms --corner ss --out $(PLOTS)/waveforms
	signoff sim $(CONFIG) model --corner tt --out $(PLOTS)/model
	$(PYTHON) python/jarasyncsar/plots.py linearity $(foreach corner,tt ss ff,$(corner)=$(PLOTS)/dac_weights/spec/dac_weights/$(corner)) \
	  --out doc/dnl_inl.png --title "DNL and INL from the bit weights (CDAC schematic, comparator extracted)"
	$(PYTHON) python/jarasyncsar/plots.py waveforms $(PLOTS)/waveforms/spec/waveforms/ss \
	  --out doc/conversion_ss.png --title "One conversion at ss, 1.71 V, -40 C, extracted core"
	$(PYTHON) python/jarasyncsar/plots.py spectrum $(BUILD)/fft/tt/record.txt --samples 128 --cycles 63 \
	  --out doc/spectrum_transistor.png --title "Transistors at tt, extracted core: 8 runs of 16 interleaved"
	$(PYTHON) python/jarasyncsar/plots.py spectrum $(MODEL_RECORD) --samples $(MODEL_SAMPLES) \
	  --out doc/spectrum_model.png --title "Model at tt, near-Nyquist -1 dBFS sine"

clean:
	rm -rf $(BUILD)

# CONTINUOUS INTEGRATION
# The drawn core's own configuration, then the whole converter; both always run, and
# the pending list is printed whatever their verdicts. signoff starts the runs in the
# order of the rows, which puts the 25 MS/s run (about 25 CPU-minutes) behind the
# sampled block runs; with two workers a core it starts within minutes.
SIGNOFF_JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))

check: rtl layout tables stimulus-check
	cd python && $(PYTHON) -m pytest -q tests
	signoff run signoff/sar_core.toml -j $(SIGNOFF_JOBS); core=$$?; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS); status=$$?; \
	echo "== signoff/pending =="; cat signoff/pending; exit $$(( core || status ))

stimulus-check:
	@$(PYTHON) python/jarasyncsar/levels.py --out $(BUILD)/stimulus_check
	@$(PYTHON) python/jarasyncsar/fft_stimulus.py --out $(BUILD)/stimulus_check
	@for file in $(BUILD)/stimulus_check/*.spice; do cmp -s $$file bench/$$(basename $$file) || { echo "bench/$$(basename $$file) is stale: make stimulus"; exit 1; }; done
