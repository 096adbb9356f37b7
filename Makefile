# pamphasereadout build targets

PYTHON ?= python3
SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build/rtl
CONTROLLER := rtl/controller.sv rtl/calibration.svh
COMPILE = $(IVERILOG) -g2012 -I rtl -o $@

.PHONY: test signoff channel crossed rtl controller-reset controller-sequence model-test generated

# Run the unit tests, the controller's sequence bench and the whole sign-off
test: rtl model-test controller-sequence signoff

signoff: rtl
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	$(SIGNOFF) run signoff/channel.toml

# Calibrate and convert once at the typical corner, with the ETF at 125 C and 0.8 mV
# (the mid-span run at tt stops with a timestep too small; see doc/failures.md)
channel: rtl
	$(SIGNOFF) sim signoff/channel.toml channel --corner tt --samples 0 --at etf_temp=125 --at etf_mv=0.8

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

model-test:
	$(PYTHON) -m unittest discover -s tests -v

# Write through a temporary file so that a failed run leaves the old file
generated:
	$(PYTHON) -m pamphase etf-deck > bench/etf.inc.new
	mv bench/etf.inc.new bench/etf.inc
	$(PYTHON) -m pamphase rtl-constants > rtl/calibration.svh.new
	mv rtl/calibration.svh.new rtl/calibration.svh
