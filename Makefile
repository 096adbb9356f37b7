# pamphasereadout build targets

PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
BUILD := build/rtl
MODEL_BUILD := build/model

# The eleven channel runs start together: in two waves of eight and three, five
# cores would idle through the second
SIGNOFF_JOBS ?= 12
CONTROLLER := rtl/controller.sv rtl/calibration.svh
MODEL := model/channel_model.sv $(CONTROLLER)
PAMPHASE := $(wildcard pamphase/*.py)
COMPILE = $(IVERILOG) -g2012 -I rtl -o $@

.PHONY: test signoff channel crossed rtl layout extracted controller controller-reset controller-sequence \
	controller-bench model model-verilator model-test generated stops flow comparator-offset datasheet sweeps \
	noise-sweep swing swing-margin

# Run the unit tests, the controller's sequence bench and the whole sign-off
test: rtl model-test controller-sequence signoff

signoff: rtl layout extracted model
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/channel.toml -j $(SIGNOFF_JOBS)

# Calibrate and convert once at the typical corner, with the ETF at mid-span and 0.8 mV
channel: rtl layout extracted
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt --samples 0 --at etf_temp=62.5 --at etf_mv=0.8

# Take the controller through the OpenROAD flow and time the routed design at the slow and fast corners
flow:
	$(PYTHON) flow/flow.py

# Count the timestep stops of the clocked logic over the stop-deck set; STOPS_ARGS takes
# the script's options (another .options line, marks file, netlist, seed set or corners)
stops:
	$(PYTHON) bench/stops.py --jobs $(or $(JOBS),3) $(STOPS_ARGS)

# Write the datasheet and the model's sweeps from a sign-off run's folder
RUN ?= build/signoff/channel
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet: model
	$(PYTHON) -m pamphase datasheet $(RUN) --commit $(COMMIT) $(addprefix --replace ,$(REPLACE))

sweeps: model
	$(PYTHON) -m pamphase sweeps $(RUN) --commit $(COMMIT)

# Phase noise on the model over the ETF span at 27 and 125 C, tt, outside CI
noise-sweep: model
	$(SIGNOFF) sim signoff/channel.toml phase_noise --corner tt --at temp=27,125 \
		--at etf_temp=0,31.25,62.5,93.75,125 --at etf_mv=0.8,1.6 -j $(or $(JOBS),4) --out build/noise_sweep

# Search the comparator's offset in 20 mismatch samples at tt, outside CI (bench/offset.toml)
comparator-offset:
	$(SIGNOFF) sim bench/offset.toml comparator_offset --corner tt --samples 20 -j $(or $(JOBS),4) \
		--out build/comparator_offset

# Run the core's swing transient over the yield bench's 100 mismatch seeds at ss_hot,
# outside CI (bench/sweeps.toml), and print the worst sample
swing: extracted
	$(SIGNOFF) sim bench/sweeps.toml swing --corner ss_hot --samples 100 -j $(or $(JOBS),2) \
		--out build/swing; \
	runs=$$?; \
	$(PYTHON) bench/swing_worst.py build/swing/spec/swing; \
	test $$runs -eq 0 -a $$? -eq 0

# Run the same loop on the schematic core over the 100 seeds at ss_hot, outside CI,
# and print the smallest saturation margin of an OTA device
swing-margin:
	$(SIGNOFF) sim bench/sweeps.toml swing_margin --corner ss_hot --samples 100 --schematic -j $(or $(JOBS),2) \
		--out build/swing_margin; \
	runs=$$?; \
	$(PYTHON) bench/swing_worst.py build/swing_margin/spec/swing_margin --figure margin_mv --lowest; \
	test $$runs -eq 0 -a $$? -eq 0

# Draw the readout core from its schematic with the kit's PCells
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py circuit/core.spice circuit/ota.spice circuit/demod.spice circuit/integrator.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py

# Extract the core with Magic, then merge its parallel fingers and fold its smallest
# coupling capacitors to ground for the channel runs
extracted: build/extracted/core_reduced.spice

build/extracted/core_reduced.spice: build/layout/core.gds layout/reduce.py
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/reduce.py build/extracted/core.spice $@ --fold-below-ff 0.1

# Draw the layout picture for the documents
doc/core_layout.png: build/layout/core.gds layout/plot.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/plot.py

# Run the block benches once at the crossed corners of bench/crossed.toml, outside CI
# The yield bench runs apart because --samples would also repeat every other bench.
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ff_hot,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,ff_hot_lv_wcs
CROSSED_BENCHES := ota_noise ota_gain cmfb_loop startup supply clocks comparator caldac \
	core_bias core_switch core_tran core_flicker
CROSSED_SAMPLES ?= 10
CROSSED_JOBS ?= 2

crossed:
	@echo "crossed corners: block benches"
	$(SIGNOFF) sim bench/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		-j $(CROSSED_JOBS) --out build/crossed/blocks; \
	blocks=$$?; \
	echo "crossed corners: yield, $(CROSSED_SAMPLES) samples"; \
	$(SIGNOFF) sim bench/crossed.toml yield --samples $(CROSSED_SAMPLES) --corner $(CROSSED_CORNERS) \
		-j $(CROSSED_JOBS) --out build/crossed/yield; \
	test $$blocks -eq 0 -a $$? -eq 0

rtl: $(BUILD)/controller_cosim.vvp $(BUILD)/controller_reset_tb.vvp $(BUILD)/controller_sequence_tb.vvp

$(BUILD)/controller_cosim.vvp: rtl/controller_cosim.sv $(CONTROLLER) | $(BUILD)
	$(COMPILE) rtl/controller_cosim.sv rtl/controller.sv

$(BUILD)/%_tb.vvp: tests/%_tb.sv $(CONTROLLER) | $(BUILD)
	$(COMPILE) $< rtl/controller.sv

$(BUILD):
	mkdir -p $@

controller-reset: $(BUILD)/controller_reset_tb.vvp
	$(VVP) -n $<

controller-sequence: $(BUILD)/controller_sequence_tb.vvp
	$(VVP) -n $<

# The controller's reset test and its bench around the channel model, as signoff runs them
controller: controller-reset controller-bench

# Build the channel model's run with Icarus or Verilator
model: $(MODEL_BUILD)/model_run.vvp

model-verilator: $(MODEL_BUILD)/verilator/model_run

$(MODEL_BUILD)/model_run.vvp: model/model_run.sv model/build.sh $(MODEL)
	model/build.sh icarus

$(MODEL_BUILD)/verilator/model_run: model/model_run.sv model/build.sh $(MODEL)
	model/build.sh verilator

$(MODEL_BUILD):
	mkdir -p $@

# Ideal parameters at mid-span and 0.8 mV. The bench also needs a signal-path delay of
# 1 deg, the ETF beyond each end of the span, counts at the edges of the overrange
# band (2 and 3 of 16 and 20, then 14 and 17), and a comparator that decides 1 at zero.
BENCH_FILES := ideal delayed below above low high offset
BENCH_PARAMETERS := $(foreach name,$(BENCH_FILES),$(MODEL_BUILD)/$(name).params)
OPTIONS_ideal :=
OPTIONS_delayed := --delay 1
OPTIONS_below := --delay -30
OPTIONS_above := --delay 30
OPTIONS_low := --delay -13
OPTIONS_high := --delay 12
OPTIONS_offset := --comparator-offset 0.001

$(MODEL_BUILD)/%.params: $(PAMPHASE) | $(MODEL_BUILD)
	$(PYTHON) -m pamphase model-params 62.5 --mv 0.8 $(OPTIONS_$*) > $@.new
	mv $@.new $@

$(MODEL_BUILD)/controller_bench_tb.vvp: tests/controller_bench_tb.sv $(MODEL) | $(MODEL_BUILD)
	$(COMPILE) $< model/channel_model.sv rtl/controller.sv

controller-bench: $(MODEL_BUILD)/controller_bench_tb.vvp $(BENCH_PARAMETERS)
	$(VVP) -n $< +params=$(MODEL_BUILD)/ideal.params +folder=$(MODEL_BUILD)

model-test:
	$(PYTHON) -m unittest discover -s tests -v

# Write through a temporary file so that a failed run leaves the old file
generated:
	$(PYTHON) -m pamphase etf-deck > bench/etf.inc.new
	mv bench/etf.inc.new bench/etf.inc
	$(PYTHON) -m pamphase rtl-constants > rtl/calibration.svh.new
	mv rtl/calibration.svh.new rtl/calibration.svh
